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
                       vref           lp ----------+---- C2 ---- vss

  iref, trim[3:0] --> bias_trim --> vref, vtail, vcasn, vcasp (to g1, g2, g3)
```

g1 has its inverting input and output on bp and its other input on vref. g2 senses bp against vref
and drives lp. g3 senses lp against vref and drives bp with the opposite sign, which gives

    Z(s) = (1/C1) s / (s^2 + s g1/C1 + g2 g3/(C1 C2)),   f0 = g2/(2 pi C),   Q = g2/g1.

The gyrator's excess phase at 1 MHz (about 0.9 degrees for g2 and g3 together, `make ota` at tt) raises Q above
g2/g1, so the finger ratio is 25:7 (3.57) rather than 3.82, which puts Q at 3.77 to 3.82 over the
corners (schematic, sign-off run of the results below).

## Ports

| Port | Type | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V, substrate |
| bp | analog in/out | photodiode anode and band-pass output; load is the next stage, 1 pF to vss |
| iref | analog in | 10 uA (plus or minus 10%) drawn out of the pin, pin near vdd - 1 V |
| trim0 to trim3 | static digital in | trim code = trim0 + 2 trim1 + 4 trim2 + 8 trim3, levels vss and vdd |

The IP contains no logic. The trim pins drive the DAC's switch gates directly, so there is no
decoder, register, clock or digital flow. The code is chosen once for each process corner at 27 C
and 3.3 V, by simulating all 16 codes and taking the one whose peak lies nearest 1.0 MHz.

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/bandpass.toml` of
2026-12-25 on the circuits of commit eb69ea6 (SIGNOFF OPEN: every binding row is met except the
model row, which is pending). Corners: tt (mos_tt, typical passives, 3.3 V,
27 C), slow (mos_ss, wcs passives, 3.0 V, -40 C) and fast (mos_ff, bcs passives, 3.6 V, 85 C), each
trimmed at 27 C and 3.3 V (codes 7, 12 and 2).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Centre frequency after trim | 950 to 1050 kHz | 1000.9 | 1012.7 | 968.5 | met |
| Pole-Q | 3.247 to 4.393 | 3.786 | 3.766 | 3.819 | met |
| Centre gain after trim | 83.9 to 86.9 dBohm | 85.40 | 84.52 | 86.57 | met |
| HD3, 10 uA peak at 1 MHz on 5 uA DC | at most -50 dBc | -62.3 | -59.3 | -63.4 | met |
| HD3, stretch | at most -60 dBc | -62.3 | -59.3 | -63.4 | missed at slow (stretch) |
| HD3 at ff, bcs, 3.6 V, -40 C (own row) | at most -50 dBc | | | -50.9 | met |
| Input-referred noise at 1 MHz, 0 and 5 uA DC | at most 10 pA/rtHz | 8.70 | 7.77 | 9.16 | met |
| Supply power | at most 3.0 mW, tt | 2.82 | | | met |
| Function: transimpedance at f0 in a transient | 83.9 to 86.9 dBohm | 85.47 | 84.60 | 86.64 | met |
| Phase margin of the Gm lock, codes 0, 7, 15 | at least 60 deg | 70.1 | 72.8 | 69.7 | met |
| Settling after a 10 us or 1 ms supply ramp, codes 0, 7, 15 | at most 100 us | 20.6 | 15.3 | 31.7 | met |
| Centre frequency, 10 mismatch samples at tt | 950 to 1050 kHz | 982.5 to 1011.7 | | | met |
| Pole-Q, 10 mismatch samples at tt | 3.247 to 4.393 | 3.754 to 3.804 | | | met |
| Centre gain, 10 mismatch samples at tt | 83.9 to 86.9 dBohm | 85.24 to 85.52 | | | met |
| Smallest Vds - Vdsat at rest (own row) | at least 50 mV | 170 | 76 | 87 | met |
| Model centre frequency against the transistors | at most 2 % | | | | pending: no model yet |
| Dynamic range from the model | at least 64 dB | | | | pending: no model yet (stretch) |

Figures are worst values over the codes, photocurrents or samples that a bench runs. No figure
comes from an extracted layout or from the model, because neither exists yet. At the crossings of
the ranges (`make crossings`, crossings/table.md) every row above that was run there holds except
the headroom row at ss, wcs, 3.0 V, 85 C (-207 mV), which is listed in signoff/pending with the
other open items. The datasheet (doc/datasheet.rst) has the details and plots.

## Running it

On a fresh machine of this kind (ngspice 45, xschem, the IHP SG13G2 kit under /opt/pdk and the
`signoff` command on PATH), the main job, the whole filter in a transient at the typical corner, is

    make function

and the tests, including the whole sign-off at every corner, are

    bash .ci/run

`.ci/run` installs what it uses (make from Debian if it is missing, numpy and pytest into a venv), then
runs `make all` (netlists from the xschem schematics into build/) and `make test` (pytest, then
`signoff run signoff/bandpass.toml`, then the pending list).

`signoff` is a tool this project needs but does not contain. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, which is the state of this first cut. The configuration
signoff/bandpass.toml includes signoff/bandpass.limits.toml, the locked copy of the
specification's rows, and adds the benches, the project's own rows and one planted fault, a slip
a designer could make: tests/faults/swapped_zero_resistor.patch exchanges w and l of the lock's
nulling resistor, and signoff checks that the phase-margin row then fails.

Longer runs are make targets outside CI. `make ota` prints each OTA's Gm, phase and HD3 at 1 MHz
and its output conductance at tt, and `make offset` the replica's input offset over ten mismatch
seeds. `make crossings` runs the response, distortion, noise, headroom and startup benches at the
crossings of the specification's ranges (crossings/crossings.toml) and copies its table to
crossings/table.md. `make schematics` types the xschem schematics out again
from their device tables. The plots in doc/ are drawn by `python3 doc/plots.py` from the files of
the last sign-off run (it needs matplotlib, which nothing else uses).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | one device table (.cir, hand-written) for each leaf cell, and the xschem schematic and symbol typed out from it by draw.py; cap_array.cir is typed out by cap_units.py |
| spice/bandpass.spice | the top level, hand-written, with estimated wire loads |
| bandpass/ | measurements, the ngspice driver, the trim search and the benches (bandpass/benches/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration and the last table of the crossing runs |
| tests/ | pytest tests of the measurements, the benches' helpers and the kit facts the design relies on; tests/faults/ holds the planted fault |
| doc/ | datasheet, design review, design notes and plots |
