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
one cell (25 fingers for g2 and g3, 7 for g1). A replica of g1 inside bias_trim is locked to one
rppd resistor, so every transconductance follows that resistor, and a 4-bit current DAC on the
static trim pins scales all three OTAs together from 0.70 to 1.30 in steps of 0.04.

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

Every figure below is from `signoff run signoff/bandpass.toml` of 2026-12-25 on commit 617e62b in a
clean clone, with ota_gyrator, ota_resistor and cap_array extracted from their layouts
(capacitance) and bias_trim as schematic with estimated wire loads. The run ends SIGNOFF OPEN: every
locked row is met, the model rows included, and four of the project's own headroom rows are missed
and pending. Corners: tt (mos_tt, typical passives, 3.3 V, 27 C), slow (mos_ss, wcs passives,
3.0 V, -40 C) and fast (mos_ff, bcs passives, 3.6 V, 85 C), each trimmed at 27 C and 3.3 V (codes
7, 12 and 3). Figures are worst values over the codes, the two ends of the photocurrent range
(0 and 5 uA) or the samples that a bench runs.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency after trim (kHz), extracted | 950 to 1050 | 984.5 | 997.9 | 998.5 | met |
| Pole-Q, extracted | 3.247 to 4.393 | 3.782 | 3.700 | 3.884 | met |
| Centre gain after trim (dBohm), extracted | 83.9 to 86.9 | 85.44 | 84.40 | 86.33 | met |
| HD3, 10 uA peak at 1 MHz on 5 uA DC (dBc), extracted | at most -50 | -63.4 | -60.4 | -63.0 | met |
| HD3, stretch (dBc), extracted | at most -60 | -63.4 | -60.4 | -63.0 | met (stretch) |
| HD3 at ff, bcs, 3.6 V, -40 C (dBc), extracted, own row | at most -50 | | | -50.5 | met |
| Input-referred noise at 1 MHz, 0 and 5 uA DC (pA/rtHz), extracted | at most 10 | 8.65 | 7.73 | 9.49 | met |
| Supply power (mW), extracted, tt | at most 3.0 | 2.85 | | | met |
| Function: transimpedance at f0 in a transient (dBohm), extracted | 83.9 to 86.9 | 85.51 | 84.48 | 86.39 | met |
| Phase margin of the Gm lock, codes 0, 7, 15 (deg), extracted | at least 60 | 70.7 | 73.2 | 70.2 | met |
| Settling after a 10 us or 1 ms supply ramp, codes 0, 7, 15 (us), extracted | at most 100 | 20.2 | 15.3 | 28.7 | met |
| Centre frequency, 10 mismatch samples at tt (kHz), extracted | 950 to 1050 | 978.0 to 1017.1 | | | met |
| Pole-Q, 10 mismatch samples at tt, extracted | 3.247 to 4.393 | 3.745 to 3.796 | | | met |
| Centre gain, 10 mismatch samples at tt (dBohm), extracted | 83.9 to 86.9 | 85.12 to 85.52 | | | met |
| Model centre frequency against the transistors (%), model and extracted | at most 2 | 0.57 | 0.50 | 0.65 | met |
| Dynamic range, 10 uA peak against the input noise at 1 MHz over 411 kHz (dB), model, run of 3be05c8 | at least 64 | 65.1 | 66.1 | 64.3 | met (stretch) |
| Largest fitted output conductance of the OTAs in percent of gm, model, run of 3be05c8, own row | at most 0.5 | 0.072 | 0.062 | 0.078 | met |
| Smallest Vds - Vdsat at rest (mV), own row | at least 50 | 170 | 76 | 87 | met |
| The same at ss, wcs, 3.0 V, 85 C (mV), own row | at least 50 | | -131 | | missed, pending |
| The same at code 15 (mV), own row | at least 50 | | 76 | -62 | missed at fast, pending |
| The same at code 15, ss, wcs, 3.0 V, 85 C (mV), own row | at least 50 | | -203 | | missed, pending |
| The same at code 15, ff, bcs, 3.0 V, 85 C (mV), own row | at least 50 | | | -233 | missed, pending |

The model is model/ota.va for OpenVAF. Its module ota carries gm, a third-order term gm3, one
excess-phase pole fp, the output conductance go, the pin capacitances and white and flicker output
noise, and its module reference carries vref's output impedance and noise. The model bench trims
the transistor filter at the corner, fits each OTA alone in its filter role at that code and vref
of bias_trim alone, and rebuilds the filter from those instances with the extracted capacitor
array. In the run above the model filter reads f0 0.44 to 0.65% above the transistors, Q 1.0 to 1.5%
below and the centre gain 0.12 to 0.19 dB below. With vref's model (run of 3be05c8, same f0, Q and
gain) its noise at 1 MHz is 0.3 to 0.8% above the transistors'. The datasheet lists the fitted parameters. The two rows marked 3be05c8 come from
`signoff sim signoff/bandpass.toml model --corner tt,slow,fast` on that commit, after the dynamic
range was changed to the specification's definition, the output-conductance row was added and
vref got its model. Its circuits are those of 617e62b. Integrated over the whole band instead, the
dynamic range reads 63.7, 64.2 and 63.2 dB on the model and 63.7, 64.3 and 63.2 dB on the
transistors' own noise spectrum (datasheet, Electrical characteristics).

Each drawn block has its own sign-off (`signoff run signoff/ota_gyrator.toml` and the like, of
2026-12-25 on commit ce0eac6, whose cells and benches are those of the run above), all ending
SIGNOFF PASS with zero DRC errors and an LVS match:

| Block | Area (um2) | Wiring (fF) | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| ota_gyrator | 48256 | 2378 | Gm at 1 MHz, code 7, 175 to 240 uS | 203.4 | 187.7 | 223.5 |
| ota_resistor | 18109 | 768 | Gm at 1 MHz, code 7, 49 to 67 uS | 56.98 | 52.55 | 62.61 |
| cap_array | 99044 | 552 | C1, 25.17 to 32.69 pF | 29.25 | 32.13 | 26.38 |
| | | | C2, 27.69 to 35.96 pF | 32.15 | 35.30 | 29.00 |

The project's own measurement of LU.b and the wide-metal spacing rules (`make kit-rules`) passes on
all three layouts (largest distance to a substrate tie 5.7 um in the OTAs against 20 um, `make test`
of 2026-12-25 on commit ce0eac6). The schematic-only view, which nothing signs off, reads lower Q
and gain, because Rc is in the schematic but the schematic OTAs lag less than the drawn ones
(design notes). At the crossings of the ranges (`make crossings` and its table) the rows run there
hold except the headroom cases above, the start-up bench where the lock cannot regulate at code 15,
and one of ten mismatch samples at the fast corner that runs out of trim codes (1054 kHz), all
listed in signoff/pending.

The long records, kept out of CI, are in doc/records/, each headed with its command and commit:
f0, Q and gain against trim code (largest step between codes 5.6%, from code 0 to 1), against
temperature (f0 within -2.4% and +1.4% of its 27 C value from -40 to 85 C), the input-referred noise
spectrum from 10 kHz to 10 MHz, HD3 of the model filter against amplitude and DC photocurrent, and
100 mismatch samples at tt and at slow (f0 975.3 to 1020.9 kHz at tt and 967.5 to 1039.5 kHz at
slow, all inside the window, lowest gain 83.97 dBohm at slow). The datasheet (doc/datasheet.rst) has
the details and plots.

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
tests/faults/vcasn_diode_width.patch draws bias_trim's vcasn diode ten times wide. That moves the
model's fitted output conductance of g1 from 39 to 996 nS and its excess phase from -1.4 to
-4.6 degrees at tt (the model bench on a patched copy), and signoff checks in two entries that the
model's output-conductance row and the Q row, at 4.8 on the transistors, then fail.
signoff/cap_array.toml carries the layout fault:
tests/faults/c1_unit_on_lp.patch moves one C1 unit of the array's pattern table onto C2, and
signoff checks that the array's LVS then fails.

Longer runs are make targets outside CI, and each sweep writes its record into doc/records/:
`make sweep-codes`, `make sweep-temperature`, `make sweep-noise`, `make sweep-mismatch` (the four
together are `make sweeps`) and `make sweep-hd3` on the model. `make ota` prints each OTA's Gm,
phase and HD3 at 1 MHz and its output conductance at tt, and `make offset` the replica's input
offset over ten mismatch seeds. `make crossings` runs the response, distortion, noise, headroom and
startup benches at the crossings of the specification's ranges (crossings/crossings.toml) and
copies its table to crossings/table.md. `make schematics` types out cap_array's schematic again;
the other three schematics are drawn by hand. `make plots` draws the curves in doc/ from the last
sign-off run and the sweeps (it needs matplotlib, which nothing else uses), `doc/block_diagram.py`
draws the block diagram, `xschem/png.py` the schematic pictures and `layout/png.py` the layout
pictures (klayout module).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the hand-drawn xschem schematics and symbols of ota_gyrator, ota_resistor and bias_trim, and cap_array's schematic and symbol, typed out by draw.py from cap_array.cir, which cap_units.py writes |
| layout/ | Magic Tcl scripts of the drawn cells (ota.tcl for both OTAs, cap_array.tcl), the extraction script and finger merge (extract.tcl, extracted.py), the EXTBlock step, the kit-rule script and the picture script |
| spice/bandpass.spice | the top level, hand-written, with estimated wire loads on bias_trim's outputs |
| bandpass/ | measurements, the ngspice driver, the trim search, the model fit, the sweeps and the benches (bandpass/benches/) |
| benches/ | the capacitor array's own deck |
| signoff/ | the sign-off configurations, the locked limits, the drawn blocks' shared corners and the pending list |
| crossings/ | the configuration and the last table of the crossing runs |
| tests/ | pytest tests of the measurements, the benches' helpers, the model fit, the sweeps, the schematics' devices, the extraction merge, the kit-rule script and the kit facts the design relies on; tests/faults/ holds the planted faults |
| model/ | the Verilog-A model of the OTA |
| doc/ | datasheet, design review, design notes, the long records (doc/records/), plots, the block diagram and the schematic and layout pictures |
