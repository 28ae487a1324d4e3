* stand-in corner parameters
.param standin_g=180u
