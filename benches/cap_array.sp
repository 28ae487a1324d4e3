* cap_array: C1 and C2 from the AC current at 1 MHz
Xdut bp lp vss cap_array
Vvss vss 0 0
Vbp bp 0 dc 0 ac 1
Vlp lp 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_pf = -imag(i(Vbp)) / (2 * pi * 1e6) * 1e12
print c1_pf

alter Vbp acmag=0
alter Vlp acmag=1
ac lin 1 1meg 1meg
let c2_pf = -imag(i(Vlp)) / (2 * pi * 1e6) * 1e12
print c2_pf
.endc
.end
