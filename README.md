# Current-input OTA-C band-pass filter on IHP SG13G2

This IP is the optical-sensing front end of a microcontroller. It takes a photodiode current and
turns it into a voltage band-limited around 1.0 MHz, with a pole-Q of 3.82 and 85.4 dBohm of centre
gain. It is built on IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos, cap_cmim
capacitors and rppd resistors.

The circuit is the OTA-C transimpedance band-pass biquad of Kamath ("OTA-C Transimpedance Biquads
Derived from Passive Filters", section II.A). A parallel RLC driven by the photodiode has its
resistor replaced by a grounded OTA g1 and its inductor by a gyrator of g2 and g3 loaded with C2.
The band-pass output is the input node bp itself. Every OTA is a Krummenacher-Joehl pair with two
triode degeneration devices and a symmetrical, cascoded output, and all three are scaled copies of
one cell (25 fingers for g2 and g3, 7 for g1). A 10-finger replica of that cell inside bias_trim is
locked to one resistor, R_REF, so every transconductance follows that resistor, and a 4-bit current
DAC on the static trim pins scales all three OTAs together from 0.70 to 1.30 in steps of 0.04.

The two OTA cells and the capacitor array are drawn in Magic and extracted, and the filter is
signed off on those extracted netlists with bias_trim as schematic. A Verilog-A model of the OTA,
fitted from each OTA alone at every corner, rebuilds the filter for the HD3 sweeps and is held to
the transistors on the centre frequency.

```
                        vdd
                         |
                    photodiode (bench: 2 pF, 100 MOhm)
                         |
  bp o-------------------+------------+------------+-----------+
  (in and out)           |            |            |           |
                      +--+--+      +--+--+      +--+--+        C1
                      | g1  |      | g2  |      | g3  |        |
                      +--+--+      +--+--+      +--+--+       vss
                         |            |            |
                       vref           lp ----------+---- Rc --- C2 --- vss

  iref, trim[3:0] --> bias_trim --> vref, vtail, vcasn, vcasp (to g1, g2, g3)
```

g1 has its inverting input and output on bp and its other input on vref. g2 senses bp against vref
and drives lp. g3 senses lp against vref and drives bp with the opposite sign, which gives

    Z(s) = (1/C1) s / (s^2 + s g1/C1 + g2 g3/(C1 C2)),   f0 = g2/(2 pi C),   Q = g2/g1.

Each drawn OTA lags 1.0 to 1.4 degrees at 1 MHz (extracted, `signoff run signoff/ota_gyrator.toml`
and `signoff/ota_resistor.toml` of 2026-12-25 on commit ce0eac6), and the gyrator turns that lag
into a negative conductance on bp that raised Q from 3.79 to 4.2 (extracted, the run named in the
design notes, section "Extracted excess phase raised Q"). Rc, about 134 Ohm of rppd in series with
C2 inside cap_array, gives back g2 g3 Rc of damping, which puts Q at 3.70 to 3.88 over the corners with the 25:7 finger ratio
(extracted, results below). The design notes give the figures on the way.

## Bias and trim

bias_trim holds every OTA's transconductance to R_REF. A copy of the 10 uA reference current puts
V_R = 200 mV across R_REF (two pieces of 85% rppd and 15% rhigh, whose opposite temperature
coefficients keep f0 within +0.4% at tt and +0.7% at fast from -40 to 85 C, extracted, record of
f0 against temperature on dc173f8) and across the inputs of ota_replica. The DAC
sinks d times a copy of the same current from the replica's output x, and an error amplifier holds
x at vref by moving vtail, the gate line of every tail in every OTA. The replica then has
Gm = d k / R_REF, and every OTA, whose tails copy the replica's at the same vtail, follows it.

ota_replica is ota_resistor at 10 fingers with the same input, triode, tail and cascode devices,
because any change of their length moves its Gm against the filter OTAs over the corners, and with
its mirrors and their rppd three times wider and longer for matching. Its input offset is 3.18 mV one
sigma, 1.58% of V_R (schematic, `make offset` on 34bcc42, whose replica and lock point are those of
dc173f8), which at a fixed code spreads f0 by 1.96% one sigma over 30 dice (extracted, record of the
fixed-code spread, `make sweep-fixed-code` on dc173f8).

vref is 17/28 of vdd, from an rppd divider through three RC sections and two precharge devices.
vref can follow vdd at DC because the room above the OTA outputs follows vdd too, and the filter
takes vdd down by more than 60 dB at 1 MHz. The error amplifier compares x and vref through two
NMOS followers, so its PMOS pair works near 1 V whatever vref is. The cascode biases come from one
tail finger each on vtail, through copies of the OTAs' degeneration resistors into weak diodes, so
they follow the locked current. There is no clamp on vtail, so the lock also regulates where the
OTA stacks run out of room (ss at 3.0 V and 85 C).

## Ports

| Port | Type | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V, substrate |
| bp | analog in/out | photodiode anode and band-pass output; load is the next stage, 1 pF to vss |
| iref | analog in | 10 uA (plus or minus 10%) drawn out of the pin, pin near vdd - 1 V |
| trim0 to trim3 | static digital in | trim code = trim0 + 2 trim1 + 4 trim2 + 8 trim3, levels vss and vdd |

The IP contains no logic. The trim pins drive the DAC's switch gates directly, so there is no
decoder, register, clock or digital flow. The code is chosen once for each part at 27 C and 3.3 V,
by simulating all 16 codes and taking the one whose peak lies nearest 1.0 MHz. Every bench repeats
that search at its own process and passive corner, and every mismatch sample does it again for
itself.

## Results

Every figure below is from `signoff run signoff/bandpass.toml` of 2026-12-25 on the circuits of
commit dc173f8, with ota_gyrator, ota_resistor and cap_array extracted from their layouts
(capacitance) and bias_trim and ota_replica as schematics with estimated wire loads. The run ends
SIGNOFF OPEN: every locked row is met, the model rows included, and four of the project's own
headroom rows are missed and pending (below). Corners: tt (mos_tt, typical passives, 3.3 V, 27 C),
slow (mos_ss, wcs passives, 3.0 V, -40 C) and fast (mos_ff, bcs passives, 3.6 V, 85 C), each trimmed
at 27 C and 3.3 V (codes 7, 13 and 2). Figures are worst values or ranges over the codes, the two
ends of the photocurrent range (0 and 5 uA) or the samples that a bench runs.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Centre frequency after trim (kHz), extracted | 950 to 1050 | 989.9 to 990.1 | 998.5 to 998.6 | 993.4 to 993.7 |
| Pole-Q, extracted | 3.247 to 4.393 | 3.747 to 3.752 | 3.674 to 3.679 | 3.834 to 3.839 |
| Centre gain after trim (dBohm), extracted | 83.9 to 86.9 | 85.30 to 85.31 | 84.33 to 84.34 | 86.26 to 86.27 |
| HD3, 10 uA peak at 1 MHz on 5 uA DC (dBc), extracted; the stretch limit is -60 | at most -50 | -63.8 | -61.0 | -63.8 |
| Input-referred noise at 1 MHz, 0 and 5 uA DC (pA/rtHz), extracted | at most 10 | 8.68 | 7.75 | 9.41 |
| Supply power (mW), extracted, tt | at most 3.0 | 2.91 | | |
| Function: transimpedance at f0 in a transient (dBohm), extracted | 83.9 to 86.9 | 85.36 to 85.37 | 84.41 to 84.42 | 86.31 to 86.33 |
| Phase margin of the Gm lock, codes 0, 7, 15 (deg), extracted | at least 60 | 105.2 | 105.5 | 89.4 |
| Settling after a 10 us or 1 ms supply ramp, codes 0, 7, 15 (us), extracted | at most 100 | 71.7 | 91.8 | 53.8 |
| Centre frequency, 10 mismatch dice at tt (kHz), extracted | 950 to 1050 | 988.7 to 1018.2 | | |
| Pole-Q, the same dice, extracted | 3.247 to 4.393 | 3.710 to 3.775 | | |
| Centre gain, the same dice (dBohm), extracted | 83.9 to 86.9 | 85.05 to 85.38 | | |
| Model centre frequency against the transistors (%), model and extracted | at most 2 | 0.24 | 0.21 | 0.27 |
| Dynamic range, 10 uA peak against the input noise at 1 MHz over 411 kHz (dB), model | at least 64 (stretch) | 65.1 | 66.1 | 64.4 |
| Largest fitted output conductance of the OTAs in percent of gm, model, own row | at most 0.5 | 0.101 | 0.092 | 0.109 |
| HD3 at ff, bcs, 3.6 V, -40 C (dBc), extracted, own row | at most -50 | | | -51.9 |
| Lock error x - vref at rest, trimmed code and code 15 (mV), own row | at most 10 | 1.29 | 1.12 | 1.59 |
| The same at ss, wcs, 3.0 V, 85 C (mV), own row | at most 10 | | 0.75 | |
| The same at ff, bcs, 3.0 V, 85 C (mV), own row | at most 10 | | | 5.15 |
| Supply rejection abs(v(bp)/v(vdd)) at 1 MHz, photodiode, trim pins and iref quiet (dB), own row | at most -40 | -41.3 | -42.5 | -40.6 |
| vref noise at 1 MHz (nV/rtHz), own row | at most 5 | 1.73 | 1.31 | 2.19 |
| vref noise at 100 kHz (nV/rtHz), own row | at most 50 | 11.1 | 8.7 | 14.1 |
| Centre frequency, 10 dice at 85 C (kHz), own row | 950 to 1050 | | 956.2 to 975.6 | |
| Pole-Q, the same dice, own row | 3.247 to 4.393 | | 3.384 to 3.570 | |
| Centre gain, the same dice (dBohm), own row | 83.9 to 86.9 | | 83.91 to 84.25 | |
| Centre frequency, 10 dice at -40 C (kHz), own row | 950 to 1050 | | | 987.3 to 1017.7 |
| Pole-Q, the same dice, own row | 3.247 to 4.393 | | | 3.795 to 3.897 |
| Centre gain, the same dice (dBohm), own row | 83.9 to 86.9 | | | 85.98 to 86.40 |
| Smallest Vds - Vdsat at rest (mV), own row | at least 50 | 116 | 61 | 133 |
| The same at code 15 (mV), own row | at least 50 | | 70 | -405, missed, pending |
| The same at ss, wcs, 3.0 V, 85 C (mV), own row | at least 50 | | -353, missed, pending | |
| The same at code 15, ss, wcs, 3.0 V, 85 C (mV), own row | at least 50 | | -703, missed, pending | |
| The same at code 15, ff, bcs, 3.0 V, 85 C (mV), own row | at least 50 | | | -1065, missed, pending |

The four missed headroom rows have one cause. At rest bp sits at vref, and at 3.0 V on the slow
process when hot, or at code 15 on the fast process, the tails, the input Vgs that the lock sets
and the PMOS output stack do not fit in the supply at any vref (design notes, range closure). The
lock still regulates in each of them, which the lock-error rows show. Meeting them needs a change of
the OTA cell, and they stay open with their attempts recorded. The slowest dice at 85 C have the
least gain margin (83.91 dBohm against 83.9), for the same reason.

The model is model/ota.va for OpenVAF. Its module ota carries gm, a third-order term gm3, one
excess-phase pole fp, the output conductance go, the pin capacitances and white and flicker output
noise, and its module reference carries vref's output impedance and noise. The model bench trims
the transistor filter at the corner, fits each OTA alone in its filter role at that code and vref
of bias_trim alone, and rebuilds the filter from those instances with the extracted capacitor
array. In the run above the model filter reads f0 0.15 to 0.27% above the transistors, Q 0.19 to
0.37% below, the centre gain 0.03 to 0.06 dB below and the noise at 1 MHz within -0.6 to +0.6% of the
transistors', at each corner and at 0 and 5 uA. The datasheet lists the fitted parameters.
Integrated over the whole band instead (the model's output noise from 10 kHz to 100 MHz referred to
the input by the centre gain), the dynamic range reads 64.7, 65.5 and 64.1 dB at tt, slow and fast,
above 64 dB at every corner now that vref is quieter below f0 (63.7, 64.2 and 63.2 dB before the
range closure).

Each drawn block has its own sign-off (`signoff run signoff/ota_gyrator.toml` and the like), all
ending SIGNOFF PASS with zero DRC errors and an LVS match. The layouts and their areas are those of
commit ce0eac6; the Gm figures are from `signoff sim signoff/ota_gyrator.toml transconductance`
(and the same for ota_resistor) on dc173f8, biased by the present bias_trim at code 7:

| Block | Area (um2) | Wiring (fF) | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| ota_gyrator | 48256 | 2378 | Gm at 1 MHz, code 7, 175 to 240 uS | 203.9 | 183.9 | 231.9 |
| ota_resistor | 18109 | 768 | Gm at 1 MHz, code 7, 49 to 67 uS | 57.09 | 51.48 | 64.95 |
| cap_array | 99044 | 552 | C1, 25.17 to 32.69 pF | 29.25 | 32.13 | 26.38 |
| | | | C2, 27.69 to 35.96 pF | 32.15 | 35.30 | 29.00 |

The project's own measurement of LU.b and the wide-metal spacing rules (`make kit-rules`) passes on
all three layouts (largest distance to a substrate tie 5.7 um in the OTAs against 20 um, `make test`
of 2026-12-25 on commit ce0eac6). The schematic-only view, which nothing signs off, reads lower Q
and gain, because Rc is in the schematic but the schematic OTAs lag less than the drawn ones
(design notes).

At the crossings of the ranges (`make crossings` on dc173f8 and its table in crossings/table.md)
f0, Q, gain, noise, the lock error and the ten mismatch dice at slow and at fast meet their limits
everywhere, and every die's operating point solves. The misses all lie where the headroom rows
above are missed: at ss, wcs, 3.0 V, 85 C HD3 reads -48.6 dBc and the supply rejection -24.8 dB,
and at ff, bcs, 3.0 V, 85 C, code 15 the start-up transient has not settled 150 us after the ramp.
Each is listed in signoff/pending.

The long records, kept out of CI, are in doc/records/, each headed with its command and commit:
f0, Q and gain against trim code (largest step between codes 5.5%, from code 0 to 1, about 39 kHz
near the typical code), against temperature (f0 within +0.4% of its 27 C value at tt and +0.7% at
fast from -40 to 85 C, and -3.2% at slow at 85 C, where the OTAs run out of room), the
input-referred noise spectrum from 10 kHz to 10 MHz, f0 of 30 dice at a fixed code (1.96% one sigma
against the project's 2.5%), HD3 of the model filter against amplitude and DC photocurrent (run on
the bias before the range closure, not repeated), and 100 mismatch samples at tt and at slow, each
trimmed (f0 981.6 to 1019.4 kHz at tt and 979.1 to 1020.0 kHz at slow, codes 6 to 9 and 12 to 15).
The same sweep also ran the 100 dice at the other end of the temperature range: at slow and 85 C
one reads 947.7 kHz and two 83.89 dBohm, just outside the f0 and gain limits, which signoff/pending
lists with the headroom rows. The datasheet (doc/datasheet.rst) has the details and plots.

## Running it

On a fresh machine of this kind (ngspice 45, xschem, Magic, OpenVAF, the IHP SG13G2 kit under
/opt/pdk and the `signoff` command on PATH), the main job, the whole filter in a transient at the
typical corner, is

    make function

and the tests, including the whole sign-off at every corner, are

    bash .ci/run

`.ci/run` installs what it uses (make from Debian if it is missing, numpy, pytest and klayout into a
venv), then runs `make all` and `make test`. `make all` writes the netlists from the xschem
schematics into build/, the three layouts from Magic Tcl into build/gds/ (`make layout`), their
capacitance extractions into build/pex/ (`make extracted`) and the model from OpenVAF into
build/ota.osdi. `make test` runs pytest, the kit-rule script on every GDS, `signoff run` on each
configuration (bandpass, ota_gyrator, ota_resistor, cap_array) and prints the pending list.

`signoff` is a tool this project needs but does not contain. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, which is the state of this design. The configuration
signoff/bandpass.toml includes signoff/bandpass.limits.toml, the locked copy of the
specification's rows, and adds the benches, the project's own rows and two planted circuit faults,
each a slip a designer could make. tests/faults/swapped_zero_resistor.patch exchanges w and l of
the lock's nulling resistor, and signoff checks that the phase-margin row then fails.
tests/faults/vcasn_diode_width.patch draws bias_trim's vcasn diode ten times wide. In the fault run
of the sign-off above it moves the model's fitted output conductance of g1 from 54 to 953 nS at tt,
1.8% of its gm against the row's 0.5%, and signoff checks in two entries that the model's
output-conductance row and the Q row, at 4.78 on the transistors at tt, then fail.
signoff/cap_array.toml carries the layout fault:
tests/faults/c1_unit_on_lp.patch moves one C1 unit of the array's pattern table onto C2, and
signoff checks that the array's LVS then fails.

Longer runs are make targets outside CI, and each sweep writes its record into doc/records/:
`make sweep-codes`, `make sweep-temperature`, `make sweep-noise`, `make sweep-mismatch`,
`make sweep-fixed-code` (f0 of 30 dice at code 7, without a trim search; the five together are
`make sweeps`) and `make sweep-hd3` on the model. `make ota` prints each OTA's Gm, phase and HD3 at
1 MHz and its output conductance at tt, and `make offset` the replica's input offset over twenty
mismatch seeds, in millivolts and in percent of V_R. `make crossings` runs the response, distortion, noise, headroom,
startup and supply benches at the crossings of the specification's ranges (crossings/crossings.toml) and
copies its table to crossings/table.md. `make schematics` types out cap_array's schematic again;
the other three schematics are drawn by hand. `make plots` draws the curves in doc/ from the last
sign-off run and the sweeps (it needs matplotlib, which nothing else uses), `doc/block_diagram.py`
draws the block diagram, `xschem/png.py` the schematic pictures and `layout/png.py` the layout
pictures (klayout module).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the hand-drawn xschem schematics and symbols of ota_gyrator, ota_resistor, ota_replica and bias_trim, and cap_array's schematic and symbol, typed out by draw.py from cap_array.cir, which cap_units.py writes |
| layout/ | Magic Tcl scripts of the drawn cells (ota.tcl for both OTAs, cap_array.tcl), the extraction script and finger merge (extract.tcl, extracted.py), the EXTBlock step, the kit-rule script and the picture script |
| spice/bandpass.spice | the top level, hand-written, with estimated wire loads on bias_trim's outputs |
| bandpass/ | measurements, the ngspice driver, the trim search, the model fit, the sweeps and the benches (bandpass/benches/) |
| benches/ | the capacitor array's own deck |
| signoff/ | the sign-off configurations, the locked limits, the drawn blocks' shared corners and the pending list |
| crossings/ | the configuration and the last table of the crossing runs |
| tests/ | pytest tests of the measurements, the benches' helpers, the model fit, the sweeps, the schematics' devices, the extraction merge, the kit-rule script and the kit facts the design relies on; tests/faults/ holds the planted faults |
| model/ | the Verilog-A model of the OTA |
| doc/ | datasheet, design review, design notes, the long records (doc/records/), plots, the block diagram and the schematic and layout pictures |
