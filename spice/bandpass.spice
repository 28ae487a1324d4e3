* bandpass: current-input OTA-C band-pass filter, top level (hand-written)
.subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3

* bias and trim
Xbias vdd vss iref trim0 trim1 trim2 trim3 vref vtail vcasn vcasp bias_trim

* resistor g1 from bp to vref
Xg1 vref bp bp vtail vcasn vcasp vdd vss ota_resistor

* gyrator
Xg2 bp vref lp vtail vcasn vcasp vdd vss ota_gyrator
Xg3 vref lp bp vtail vcasn vcasp vdd vss ota_gyrator

* capacitors
Xcap bp lp vss cap_array

* wire loads, bias_trim
Cw_vref vref vss 120f
Cw_vtail vtail vss 120f
Cw_vcasn vcasn vss 80f
Cw_vcasp vcasp vss 80f

* wire loads, ota_resistor
Cw_g1 bp vss 40f

* wire loads, ota_gyrator
Cw_g2 lp vss 60f
Cw_g3 bp vss 60f

* wire loads, cap_array
Cw_c1 bp vss 100f
Cw_c2 lp vss 100f
.ends bandpass
