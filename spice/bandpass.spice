* bandpass: current-input OTA-C band-pass filter, top level (hand-written)
.subckt bandpass vdd vss bp iref trim0 trim1 trim2 trim3

* bias and trim, schematic with estimated wire loads; the OTAs and capacitors are extracted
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

.ends bandpass
