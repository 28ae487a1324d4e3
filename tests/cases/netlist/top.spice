* top for the device walker
.include cells.spice
.subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3
Xbias vdd vss n1 bias
Xg1 bp n1 vdd vss leaf
.ends
