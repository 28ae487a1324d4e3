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

RESULTS

## Running it

On a fresh machine of this kind (ngspice 45, xschem, the IHP SG13G2 kit under /opt/pdk and the
`signoff` command on PATH), the main job, the whole filter in a transient at the typical corner, is

    make function

and the tests, including the whole sign-off at every corner, are

    bash .ci/run

`.ci/run` installs what it uses (make and rsync from Debian, numpy and pytest into a venv), then
runs `make all` (netlists from the xschem schematics into build/) and `make test` (pytest, then
`signoff run signoff/bandpass.toml`, then the pending list).

`signoff` is a tool this project needs but does not contain. Its last line decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, which is the state of this first cut. The configuration
signoff/bandpass.toml includes signoff/bandpass.limits.toml, the locked copy of the
specification's rows, and adds the benches and the project's own rows.

Longer runs are make targets outside CI: `make ota` prints each OTA's Gm, phase and HD3 at 1 MHz and
output conductance at tt, and `make crossings` runs the response, distortion, noise, headroom and
startup benches at the crossings of the specification's ranges (crossings/crossings.toml) and
copies its table to crossings/table.md. `make schematics` types the xschem schematics out again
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
| tests/ | pytest tests of the measurements, the benches' helpers and the kit facts the design relies on |
| doc/ | datasheet, design review, design notes and plots |
