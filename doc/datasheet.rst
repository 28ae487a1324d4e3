Current-input band-pass filter, datasheet
=========================================

The filter takes a photodiode current at bp and returns a voltage at the same node, band-limited
around 1.0 MHz. It is an OTA-C transimpedance biquad ("OTA-C Transimpedance Biquads Derived from
Passive Filters", Kamath, section II.A) on IHP SG13G2 with 3.3 V devices. The two OTA cells and the
capacitor array are drawn in Magic, and every figure of the filter below is from ngspice 45 on
their capacitance extraction, with bias_trim as schematic with estimated wire loads. The Verilog-A
model does not exist yet, so no figure comes from it.

Operation
---------

Three transconductors and two capacitors replace a parallel RLC. g1 (ota_resistor, 7 fingers) is a
grounded resistor of 1/g1 from bp to vref, and g2 and g3 (ota_gyrator, 25 fingers each) with C2
form the inductor. After trim, g2 = g3 = 2 pi f0 C and g1 = g2 x 7/25, and the centre gain is
Q/(2 pi f0 C).

Each OTA is a Krummenacher-Joehl pair with a separate tail under each input device and two triode
devices between the sources (K = 0.13). Both input drains sit on rppd-degenerated PMOS diodes, and
cascoded 1:1 mirrors bring the two currents to the output, so the output node touches no input
device. The linear range comes from the input overdrive, which is why the input devices are long.
Drawn, each OTA lags 1.0 to 1.4 degrees at 1 MHz (extracted, the block runs under Blocks) against
0.45 degrees on the schematic (``make ota``, under Blocks), from the wiring on its mirror nodes. The gyrator turns that lag into a negative conductance on bp, and the
phase-lead resistor Rc (rppd, 20 by 10 um, about 134 Ohm) in series with C2 gives back g2 g3 Rc of
damping, which holds Q at 3.70 to 3.88 over the corners (extracted, the run under Electrical
characteristics).

bias_trim holds a replica of g1 at Gm = d k / R_REF, with V_R = 100 mV across its inputs, k = 50/87
and R_REF = 9.975 kOhm of rppd. The replica output is the virtual ground of a PMOS-input error
amplifier with 36 pF from vtail back to it, so the lock has one slow pole. All OTA tails share
vtail, so every transconductance follows R_REF. A clamp built from a copy of one replica input
finger and one tail finger keeps vtail below the tails' saturation edge, which prevents the latched
state a slow supply ramp could otherwise leave. vref is 16/28 of vdd from an rppd divider with
17 pF on it. vcasp comes from a diode at a large overdrive fed by copies of three replica fingers,
and vcasn from its own copies of those fingers through a plain PMOS mirror.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - 0 V, substrate
   * - bp
     - analog in/out
     - photodiode anode and output, 0 to 5 uA DC photocurrent into the pin, load 1 pF
   * - iref
     - analog in
     - 10 uA plus or minus 10% drawn out of the pin, pin at about vdd - 1 V
   * - trim0 to trim3
     - static digital in
     - trim code, vss or vdd levels

Trim
----

The DAC sets d = 0.70 + 0.04 code. The code is chosen once for each part at 27 C and 3.3 V by
simulating all 16 codes in one run and keeping the one whose AC peak lies nearest 1.0 MHz (the
lower code on a tie). The same code then holds over supply and temperature. In the sign-off run
named under Electrical characteristics the search found code 7 at tt, 12 at slow and 3 at fast, and
codes 4 to 9 over ten mismatch samples at tt.

There is no logic in the IP. The trim pins drive the DAC switch gates directly and must be held by
the microcontroller.

Electrical characteristics
--------------------------

Run: ``signoff run signoff/bandpass.toml`` of 2026-12-25 on commit ce0eac6, ota_gyrator,
ota_resistor and cap_array extracted. Corners: tt is mos_tt with typical passives at 3.3 V and
27 C, slow is mos_ss with wcs passives at 3.0 V and -40 C, fast is mos_ff with bcs passives at
3.6 V and 85 C. Each figure is the worst over 0 and 5 uA of DC photocurrent where the bench runs
both.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Centre frequency after trim (kHz)
     - 950 to 1050
     - 984.5
     - 997.9
     - 998.5
   * - Pole-Q
     - 3.247 to 4.393
     - 3.782
     - 3.700
     - 3.884
   * - Centre gain after trim (dBohm)
     - 83.9 to 86.9
     - 85.44
     - 84.40
     - 86.33
   * - Transimpedance at f0 in a transient with an interferer at 3 f0 (dBohm)
     - 83.9 to 86.9
     - 85.51
     - 84.48
     - 86.39
   * - HD3, 10 uA peak at 1 MHz on 5 uA DC (dBc)
     - at most -50
     - -63.4
     - -60.4
     - -63.0
   * - Swing at bp for 10 uA peak (mV)
     -
     - 185
     - 167
     - 208
   * - Input-referred noise at 1 MHz (pA/rtHz)
     - at most 10
     - 8.65
     - 7.73
     - 9.49
   * - Supply power (mW)
     - at most 3.0 at tt
     - 2.85
     -
     -
   * - Phase margin of the Gm lock, worst of codes 0, 7, 15 (deg)
     - at least 60
     - 70.7
     - 73.2
     - 70.2
   * - Settling after the supply ramp, worst (us)
     - at most 100
     - 20.2
     - 15.3
     - 28.7
   * - Smallest Vds - Vdsat at rest (mV)
     - at least 50 (own row)
     - 170
     - 76
     - 87

At tt over ten mismatch samples, each trimmed on its own: f0 984.7 to 1024.1 kHz, Q 3.736 to
3.819, centre gain 85.12 to 85.42 dBohm. At ff with bcs passives, 3.6 V and -40 C, HD3 is
-50.5 dBc (own row in CI). The headroom at ss with wcs passives, 3.0 V and 85 C and at code 15 is
given under Limitations.

Blocks
------

Each drawn block is signed off on its own (``signoff run signoff/ota_gyrator.toml``,
``signoff/ota_resistor.toml`` and ``signoff/cap_array.toml``, same date and commit, all SIGNOFF
PASS) with zero DRC errors in the kit's deck and an LVS match. The OTAs are biased by the schematic
bias_trim at code 7, with 1 V of AC on the input and the output held at a buffered copy of vref.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - slow
     - fast
   * - ota_gyrator, extracted
     - Gm at 1 MHz (uS), row 175 to 240
     - 203.4
     - 187.7
     - 223.5
   * -
     - phase at 1 MHz (deg)
     - -1.14
     - -1.27
     - -1.03
   * - ota_resistor, extracted
     - Gm at 1 MHz (uS), row 49 to 67
     - 56.98
     - 52.55
     - 62.61
   * -
     - phase at 1 MHz (deg)
     - -1.27
     - -1.40
     - -1.15
   * - cap_array, extracted
     - C1 (pF), row 25.17 to 32.69
     - 29.25
     - 32.13
     - 26.38
   * -
     - C2 (pF), row 27.69 to 35.96
     - 32.15
     - 35.30
     - 29.00

The areas are 48256 um2 (ota_gyrator), 18109 um2 (ota_resistor) and 99044 um2 (cap_array), with
2378, 768 and 552 fF of extracted wiring. The project's own measurement of LU.b and the wide-metal
spacing rules (``make kit-rules`` in ``make test`` of the same date and commit) passes on all three,
the farthest N+ area lying 5.7 um from a substrate tie in the OTAs.

Each OTA alone on the schematic at tt with bias_trim at code 7 (``make ota``, 2026-12-25, commit
ce0eac6), 185 mV at 1 MHz on its input:

.. list-table::
   :header-rows: 1

   * - OTA
     - Gm (uS)
     - Phase at 1 MHz (deg)
     - HD3 (dBc)
     - Output conductance (nS)
   * - g1, ota_resistor
     - 56.99
     - -0.45
     - -51.0
     - 39
   * - g2 and g3, ota_gyrator
     - 203.5
     - -0.43
     - -51.0
     - 141

The replica's input offset is 5.73 mV one sigma over ten seeds (``make offset``, schematic, same
date and commit).

Crossings
---------

``make crossings`` (crossings/crossings.toml, outside CI) on commit 94b7982, whose circuits are
those of the run above, trims each crossing at its own transistor and passive corner at 27 C and
3.3 V. The table in crossings/table.md gives every row. f0 stays within 957.6 to 1024.9 kHz, Q
within 3.647 to 3.901, gain within 84.40 to 86.34 dBohm, HD3 at most -50.5 dBc (ff, bcs, 3.6 V,
-40 C) and noise at most 9.51 pA/rtHz (ss, wcs, 3.0 V, 85 C). Ten mismatch samples at slow trim to
982.1 to 1018.6 kHz. Of ten samples at fast, one reads 1054 kHz, because code 0 already gives
1052 kHz for it at 27 C.

Limitations
-----------

* At ss with wcs passives, 3.0 V and 85 C the OTA tails sit 124 mV short of saturation at rest
  (row -131 mV). Under the lock the input overdrive is about 1 V there, and the lock is out of
  regulation with its clamp holding vtail. f0, Q, gain, HD3 and noise still meet their limits
  there.
* At code 15, which the trim picks only on the slow process, the fast corner leaves the output
  cascodes 62 mV short, and at 3.0 V on the fast process or hot on the slow process the lock leaves
  regulation. The start-up bench then has no locked point to reach.
* The replica's offset (5.7% of V_R one sigma) uses trim range, and about one part in ten at the
  fast corner runs out of codes at the bottom.

Each of these stands in signoff/pending with its reason.

Plots
-----

.. image:: response.png

Transimpedance after trim at the three corners at 5 uA, from the response bench of the run above.

.. image:: function.png

The whole circuit at tt with 10 uA at its centre frequency, 10 uA at three times that and 5 uA of
DC, from the function bench of the run above.

.. image:: ota_gyrator_layout.png

ota_gyrator, from the bottom: the input and triode pairs interdigitated in one row with end
dummies, the tails, the NMOS turnaround, the PMOS cascodes and mirrors inside the N-well ring, and
the rppd degeneration on top. Substrate ties run between the rows, and the Metal4 spines on the
right carry the nets that leave their row.

.. image:: ota_resistor_layout.png

ota_resistor, the same floorplan with 7 fingers.

.. image:: cap_array_layout.png

cap_array: C1 and C2 units in a common-centroid array with a ring of dummies, the bp bus on the
left, the lpc bus on the right and Rc below its foot.

Not yet covered
---------------

The Verilog-A model, its fit and the dynamic range from it are not built. Every open item is listed
in signoff/pending.
