# Current-input OTA-C band-pass filter on IHP SG13G2

This IP is the optical-sensing front end of a microcontroller. It takes a photodiode current and
turns it into a voltage band-limited around 1.0 MHz, with a pole-Q of 3.82 and 85.4 dBohm of centre
gain. It is built on IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos, cap_cmim
capacitors and rppd resistors.

The circuit is the OTA-C transimpedance band-pass biquad of Kamath ("OTA-C Transimpedance Biquads
Derived from Passive Filters", section II.A). A parallel RLC driven by the photodiode has its
resistor replaced by a grounded OTA g1 and its inductor by a gyrator of g2 and g3 loaded with C2.
The band-pass output is the input node bp itself. Every OTA is a Krummenacher-Joehl pair with two
triode degeneration devices and a simple mirrored output: M2's drain is the output, and a cascoded
PMOS mirror copies M1's current onto it. All three are scaled copies of one cell (26 fingers for
g2 and g3, 7 for g1). A 10-finger replica of that cell inside bias_trim is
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

## The OTA

```
         vdd ---+-------------------+
               RP1                 RP1o
                |                   |
           +-- P1        d1 ------ P1o
           |    |                   |
           |   PC1 (vcasp)         PC1o (vcasp)     cp1o -- Cx -- vss
           |    |                   |
    d1 ----+----+                   +---- out
                |                   |
               MC1 (vcasn)         MC2 (vcasn)
                |                   |
       inp --- M1                  M2 --- inn
                | s1 -- M3 -- M4 -- | s2        (M3, M4 in triode, gates on inp and inn)
               T1 (vtail)          T2 (vtail)
                |                   |
         vss ---+-------------------+
```

The output current is I1 - I2: M2 pulls it from out and P1o pushes in a copy of M1's current. The
triode devices M3 and M4, gated by the inputs, degenerate the pair (K = 0.13), and the input
overdrive sets the linear range. M1 and M2 sit under NMOS cascodes whose gates are on vcasn, a
filtered divider tap 4/29 of vdd above vref, so both input devices work at one Vds, about 0.3 V
above Vdsat. The mirror's gate line d1 follows vdd, so its capacitance to ground draws a current
from P1 that P1o would copy to the output. Cx, from the output side of the mirror to vss, draws the
same current from P1o and cancels it, which holds the supply transfer to bp 42.9 dB or more down
at 1 MHz at every corner and crossing run (extracted, sign-off run on 7c35c5a and `make crossings`
on beeded0).
The design notes (sections on the second cut of the OTA) give the budget of the stack at 3.0 V and
85 C and every failure on the way.

The drawn OTAs lag 0.5 to 0.7 degrees at 1 MHz (`signoff run signoff/ota_gyrator.toml` and
`signoff/ota_resistor.toml` on 7c35c5a). With the 26:7 finger ratio and Rc, 59 Ohm of rppd in
series with C2 inside cap_array, Q reads 3.76 to 3.89 over the corners (extracted, results below).

## Bias and trim

bias_trim holds every OTA's transconductance to R_REF. A copy of the 10 uA reference current puts
V_R = 205 mV across R_REF (two pieces of 85% rppd and 15% rhigh, whose opposite temperature
coefficients keep f0 within -0.3 to +0.8% of its 27 C value from -40 to 85 C at every corner's
code, extracted, record of f0 against temperature) and across the inputs of ota_replica. The DAC sinks d times a copy of the same current from the
replica's output x, and an error amplifier holds x at vref by moving vtail, the gate line of every
tail in every OTA. The replica then has Gm = d k / R_REF, and every OTA, whose tails copy the
replica's at the same vtail, follows it.

ota_replica is the OTA cell at 10 fingers with the same input, triode, tail and cascode devices,
because any change of their length moves its Gm against the filter OTAs over the corners. Its P1
and P1o are three times wider and longer for matching, with RP at half the OTAs' value per finger
current, so that its heavier side keeps the margin that the cascode bias sets for the OTAs. Its
input offset is 3.31 mV one sigma, 1.58% of V_R (schematic, `make offset` on f875381), which at a
fixed code spreads f0 by 1.33% one sigma over 30 dice (extracted, record of the fixed-code
spread).

vref is 20/29 of vdd, from an rppd divider through three RC sections and two precharge devices.
vref can follow vdd at DC because the room above the OTA outputs follows vdd too, and the filter
takes vdd down by 42.9 dB or more at 1 MHz. f0 moves by under 0.1% between 3.0 and 3.6 V at each
corner's code (record of f0 against supply). The error amplifier compares x and vref through two
NMOS followers, so its PMOS pair works near 1 V whatever vref is. vcasn, the gate line of the
OTAs' NMOS cascodes, is 24/29 of vdd through its own filter. vcasp sits a fixed 0.17 V under the
gate line of a four-finger copy of the OTAs' mirror device, fed by four tail fingers, so the
mirrors keep their margin as the locked current moves. At rest every device keeps 84 mV or more
over Vdsat at the trimmed codes and at code 15 of the three corners, and stays saturated through
the signal. There is no clamp on vtail.

## Ports

| Port | Type | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V, substrate |
| bp | analog in/out | photodiode anode and band-pass output; load is the next stage, 1 pF to vss |
| iref | analog in | 10 uA (plus or minus 10%) drawn out of the pin, pin near vdd - 1 V; may be switched on before, with or after vdd |
| trim0 to trim3 | static digital in | trim code = trim0 + 2 trim1 + 4 trim2 + 8 trim3, levels vss and vdd |

The IP contains no logic. The trim pins drive the DAC's switch gates directly, so there is no
decoder, register, clock or digital flow. The code is chosen once for each part at 27 C and 3.3 V,
by simulating all 16 codes and taking the one whose peak lies nearest 1.0 MHz. Every bench repeats
that search at its own process and passive corner, and every mismatch sample does it again for
itself.

## Results

Every figure below is from `signoff run signoff/bandpass.toml` of 2026-12-26 on the circuits of
commit 7c35c5a, with ota_gyrator, ota_resistor and cap_array extracted from their layouts
(capacitance) and bias_trim and ota_replica as schematics with estimated wire loads. The run ends
SIGNOFF OPEN: every row of the specification is met, the model rows included, and one of the
project's own headroom rows (code 15 at ff, bcs, 3.0 V, 85 C) is missed and pending. The stretch
row for HD3 is missed at slow, where it reads -59.88 dBc against -60; it gates nothing and stands
in signoff/pending. Corners: tt (mos_tt, typical passives, 3.3 V, 27 C), slow (mos_ss, wcs
passives, 3.0 V, -40 C) and fast (mos_ff, bcs passives, 3.6 V, 85 C), each trimmed at 27 C and
3.3 V (codes 7, 13 and 2). Figures are worst values or ranges over the codes, the two ends of the
photocurrent range (0 and 5 uA) or the samples that a bench runs. The last column is ss with wcs
passives at 3.0 V and 85 C, trimmed at 27 C and 3.3 V, where the landed OTA ran out of room.

| Row | Limit | tt | slow | fast | ss, wcs, 3.0 V, 85 C |
|---|---|---|---|---|---|
| Centre frequency after trim (kHz), extracted | 950 to 1050 | 985.8 to 986.7 | 997.3 to 998.2 | 986.6 to 987.4 | |
| Pole-Q, extracted | 3.247 to 4.393 | 3.807 to 3.822 | 3.762 to 3.773 | 3.867 to 3.887 | |
| Centre gain after trim (dBohm), extracted | 83.9 to 86.9 | 85.44 to 85.47 | 84.51 to 84.53 | 86.37 to 86.40 | |
| HD3, 10 uA peak at 1 MHz on 5 uA DC (dBc), extracted; the stretch limit is -60 | at most -50 | -62.4 | -59.9 | -62.4 | -70.1 |
| Input-referred noise at 1 MHz, 0 and 5 uA DC (pA/rtHz), extracted | at most 10 | 7.47 | 6.78 | 7.91 | 9.08 |
| Supply power (mW), extracted, tt | at most 3.0 | 1.64 | | | |
| Function: transimpedance at f0 in a transient (dBohm), extracted | 83.9 to 86.9 | 85.51 to 85.54 | 84.60 to 84.62 | 86.43 to 86.47 | 84.31 to 84.32 |
| Phase margin of the Gm lock, codes 0, 7, 15 (deg), extracted | at least 60 | 87.8 | 78.5 | 93.0 | |
| Settling after a 10 us or 1 ms supply ramp, codes 0, 7, 15 (us), extracted | at most 100 | 71.6 | 90.8 | 54.5 | |
| Settling after the iref sink switches on 50 us after the supply, codes 0, trimmed, 15 (us), extracted, own row | at most 100 | 18.1 | 39.1 | 16.1 | |
| Centre frequency, 10 mismatch dice at tt (kHz), extracted | 950 to 1050 | 985.9 to 1021.2 | | | |
| Pole-Q, the same dice, extracted | 3.247 to 4.393 | 3.781 to 3.841 | | | |
| Centre gain, the same dice (dBohm), extracted | 83.9 to 86.9 | 85.15 to 85.46 | | | |
| Model centre frequency against the transistors (%), model and extracted | at most 2 | 0.25 | 0.21 | 0.29 | |
| Dynamic range, 10 uA peak against the input noise at 1 MHz over 411 kHz (dB), model | at least 64 (stretch) | 66.4 | 67.2 | 65.9 | |
| Largest fitted output conductance of the OTAs in percent of gm, model, own row | at most 0.5 | 0.050 | 0.037 | 0.062 | |
| HD3 at ff, bcs, 3.6 V, -40 C (dBc), extracted, own row | at most -50 | | | -51.7 | |
| The same, 10 mismatch dice (dBc), extracted, own row | at most -50 | | | -52.3 to -50.8 | |
| Smallest Vds - Vdsat over one period of the 10 uA tone, 0 and 5 uA DC (mV), own row | at least 0 | 55.2 | 75.2 | 34.9 | 29.0 |
| Smallest Vds - Vdsat at rest (mV), own row | at least 50 | 102 | 116 | 84 | 97 |
| The same at code 15 (mV), own row | at least 50 | | 119 | 82 | 61 |
| The same at code 15, ff, bcs, 3.0 V, 85 C (mV), own row | at least 50 | | | 0.3, missed, pending | |
| Lock error x - vref at rest, trimmed code and code 15 (mV), own row | at most 10 | 2.11 | 1.74 | 2.74 | 2.16 |
| The same at ff, bcs, 3.0 V, 85 C (mV), own row | at most 10 | | | 2.73 | |
| Supply rejection abs(v(bp)/v(vdd)) at 1 MHz, photodiode, trim pins and iref quiet (dB), own row | at most -40 | -54.2 | -46.5 | -51.0 | -44.2 |
| vref noise at 1 MHz (nV/rtHz), own row | at most 5 | 1.90 | 1.39 | 2.35 | |
| vref noise at 100 kHz (nV/rtHz), own row | at most 50 | 10.9 | 8.5 | 13.6 | |
| Centre frequency, 10 dice at 85 C (kHz), own row | 950 to 1050 | | | | 988.7 to 1021 |
| Pole-Q, the same dice, own row | 3.247 to 4.393 | | | | 3.679 to 3.727 |
| Centre gain, the same dice (dBohm), own row | 83.9 to 86.9 | | | | 84.16 to 84.48 |
| Centre frequency, 10 dice at -40 C (kHz), own row | 950 to 1050 | | | 981.3 to 1032 | |
| Pole-Q, the same dice, own row | 3.247 to 4.393 | | | 3.879 to 3.969 | |
| Centre gain, the same dice (dBohm), own row | 83.9 to 86.9 | | | 86.03 to 86.62 | |

The one missed headroom row is code 15 on the fast process at 3.0 V and 85 C. There the input Vgs
at the top code, which the HD3 of dice at ff and -40 C asks for, leaves the tails short of the
row's 50 mV (the replica's at 0.3 mV, the OTAs' at 10 mV), while the trimmed code keeps 82 mV.
The landed cell read -1065 mV there and the first drawing of this one 37 mV (design notes). The
lock still regulates (2.73 mV).

The model is model/ota.va for OpenVAF. Its module ota carries gm, a third-order term gm3, one
excess-phase pole fp, the output conductance go, the pin capacitances and white and flicker output
noise, and its module reference carries vref's output impedance and noise. The model bench trims
the transistor filter at the corner, fits each OTA alone in its filter role at that code and vref
of bias_trim alone, and rebuilds the filter from those instances with the extracted capacitor
array. In the run above the model filter reads f0 0.17 to 0.29% above the transistors, Q 0.4 to
0.9% below, the centre gain 0.05 to 0.10 dB below and the noise at 1 MHz 0.4 to 1.0% above the
transistors', at each corner and at 0 and 5 uA. The datasheet lists the fitted parameters.
Integrated over the whole band instead (the model's output noise from 10 kHz to 100 MHz referred to
the input by the centre gain), the dynamic range reads 65.9, 66.6 and 65.5 dB at tt, slow and fast.

Each drawn block has its own sign-off (`signoff run signoff/ota_gyrator.toml` and the like), all
ending SIGNOFF PASS with zero DRC errors and an LVS match, on commit 7c35c5a. The
Gm rows are biased by the schematic bias_trim at code 7. Wiring is the capacitance that the
project's extraction adds to the devices (`make extracted`).

| Block | Area (um2) | Wiring (fF) | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| ota_gyrator | 27213 | 1756 | Gm at 1 MHz, code 7, 175 to 240 uS | 204.0 | 183.9 | 232.1 |
| ota_resistor | 9063 | 496 | Gm at 1 MHz, code 7, 49 to 67 uS | 54.90 | 49.52 | 62.48 |
| cap_array | 106392 | 639 | C1, 25.17 to 32.69 pF | 29.25 | 32.13 | 26.38 |
| | | | C2, 27.69 to 35.96 pF | 32.23 | 35.39 | 29.06 |

The landed OTAs took 48256 and 18109 um2. bias_trim is not drawn. Its devices, with the replica,
add up to 0.168 mm2, of which the cap_cmim plates take 0.161 mm2 (vref's filter, the loop and vtail
capacitors), and we estimate about 0.2 mm2 once drawn. The project's own
measurement of LU.b and the wide-metal spacing rules (`make kit-rules`) passes on all three layouts,
with the largest distance to a substrate tie 13.4 um in the OTAs against 20 um.

At the crossings of the ranges (`make crossings` on beeded0 and its table of the crossings) f0, Q,
gain, HD3, noise, the swing and at-rest headroom at the trimmed codes, the lock error, the supply
rejection (-42.97 dB at worst, at ff with typical rppd and bcs MIM, -40 C), the late reference at
the trimmed codes and the ten mismatch dice at slow and at fast meet their limits everywhere, and
every die's operating point solves. The crossings include ff with wcs passives at 3.0 V and 85 C,
and the two splits of the passive corners that the review found hardest: ss with bcs rppd and wcs
MIM at 3.0 V and 85 C (20.1 mV over the tone, the least anywhere) and ff with typical rppd and bcs
MIM at -40 C (HD3 -51.1 dBc). The misses are all at code 15, a code the trim does not pick at those
corners: the at-rest headroom at ff, bcs, 3.0 V, 85 C (the pending row above) and at the ss split
(-743 mV), and at the ss split the start-up, where vtail takes 393 us to settle after a 10 us ramp
at 0 uA, and the late reference, 193 us (700 us runs of the two decks). Each is listed in
signoff/pending.

The long records, kept out of CI, are in doc/records/, each headed with its command and commit.
They were run on the circuits of 7c35c5a: f0, Q and gain against trim code (largest step between
codes 5.6%, from code 0 to 1, about 39 kHz near the typical code), against temperature (f0 within
-0.3 to +0.8% of its 27 C value from -40 to 85 C at every corner's code), against supply (under
0.1% between 3.0 and 3.6 V), the input-referred noise spectrum from 10 kHz to 10 MHz, f0 of 30 dice
at a fixed code (1.33% one sigma against the project's 2.5%), HD3 of the model filter against
amplitude and DC photocurrent, and 100 mismatch samples at tt and at slow, each trimmed, with the
slow dice also at 85 C (f0 981.4 to 1021.7 kHz at tt, 981.0 to 1018.3 kHz at slow and 987.8 to
1026.1 kHz at slow and 85 C, codes 6 to 8 and 12 to 14, the gain 84.08 dBohm or more). No die lies
outside f0, Q or gain at any of them. The datasheet has the details and plots.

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
tests/faults/vcasp_sink_units.patch draws the sink under vcasp with 40 DAC units in place of 4, so
vcasp falls 1.5 to 1.6 V under the gate line of its P1 copy and the PMOS output cascodes of every OTA run
in triode. In the fault run of the sign-off above it raises the model's largest fitted output
conductance to 0.58 to 0.75% of gm against the row's 0.5%, and signoff checks that the model's
output-conductance row then fails.
signoff/cap_array.toml carries the layout fault:
tests/faults/c1_unit_on_lp.patch moves one C1 unit of the array's pattern table onto C2, and
signoff checks that the array's LVS then fails.

Longer runs are make targets outside CI, and each sweep writes its record into doc/records/:
`make sweep-codes`, `make sweep-temperature`, `make sweep-supply` (f0, Q and gain at 3.0, 3.3
and 3.6 V at each corner's code), `make sweep-noise`, `make sweep-mismatch`, `make sweep-fixed-code`
(f0 of 30 dice at code 7, without a trim search; the six together are `make sweeps`) and `make sweep-hd3` on the model. `make ota` prints each OTA's Gm, phase and HD3 at
1 MHz and its output conductance at tt, and `make offset` the replica's input offset over twenty
mismatch seeds, in millivolts and in percent of V_R. `make crossings` runs the response, distortion, noise, headroom,
startup, late-reference and supply benches at the crossings of the specification's ranges (crossings/crossings.toml) and
copies its table to crossings/table.md. `make schematics` types out cap_array's schematic again;
the others are drawn by hand. `make plots` draws the curves in doc/ from the last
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
