Current-input band-pass filter, datasheet
=========================================

The filter takes a photodiode current at bp and returns a voltage at the same node, band-limited
around 1.0 MHz. It is an OTA-C transimpedance biquad ("OTA-C Transimpedance Biquads Derived from
Passive Filters", Kamath, section II.A) on IHP SG13G2 with 3.3 V devices. All figures here are from
the schematic (xschem netlists with estimated wire loads) simulated in ngspice 45. No block is laid
out yet, so no figure is from an extracted netlist, and the Verilog-A model does not exist yet.

Operation
---------

Three transconductors and two capacitors replace a parallel RLC. g1 (ota_resistor, 7 fingers) is a
grounded resistor of 1/g1 from bp to vref, and g2 and g3 (ota_gyrator, 25 fingers each) with C2 form
the inductor. After trim, g2 = g3 = 2 pi f0 C and g1 = g2 x 7/25, which with the remaining excess
phase of the gyrator gives Q of 3.77 to 3.82 (sign-off run below, schematic) and a centre gain of Q/(2 pi f0 C).

Each OTA is a Krummenacher-Joehl pair with a separate tail under each input device and two triode
devices between the sources (K = 0.13). Both input drains sit on rppd-degenerated PMOS diodes, and
cascoded 1:1 mirrors bring the two currents to the output, so the output node touches no input
device. The linear range comes from the input overdrive, which is why the input devices are long
(see the design notes).

bias_trim holds a replica of g1 at Gm = d k / R_REF, with V_R = 100 mV across its inputs, k = 50/87
and R_REF = 9.975 kOhm of rppd. The replica output is the virtual ground of a PMOS-input error
amplifier with 36 pF from vtail back to it, so the lock has one slow pole. All OTA tails share
vtail, so every transconductance follows R_REF. A clamp built from a copy of one replica input
finger and one tail finger keeps vtail below the tails' saturation edge at every corner, which
prevents the latched state a slow supply ramp could otherwise leave. vref is 16/28 of vdd from an
rppd divider with 25 pF on it.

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

The DAC sets d = 0.70 + 0.04 code. The code is chosen once for each process corner at 27 C and
3.3 V by simulating all 16 codes in one run and keeping the one whose AC peak lies nearest 1.0 MHz
(the lower code on a tie). The same code then holds over supply and temperature. In the sign-off run named under
Electrical characteristics the search found code 7 at tt, 12 at slow and 2 at fast, and codes 6 to 9
over ten mismatch samples at tt (schematic).

There is no logic in the IP. The trim pins drive the DAC switch gates directly and must be held by
the microcontroller.

Electrical characteristics
--------------------------

Run: ``signoff run signoff/bandpass.toml`` of 2026-12-25 on the circuits of commit eb69ea6. Corners: tt is mos_tt with typical
passives at 3.3 V and 27 C, slow is mos_ss with wcs passives at 3.0 V and -40 C, fast is mos_ff with
bcs passives at 3.6 V and 85 C. Photocurrent 5 uA DC unless stated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
   * - Centre frequency after trim (kHz)
     - 950 to 1050
     - 1000.9
     - 1012.7
     - 968.5
   * - Pole-Q
     - 3.247 to 4.393
     - 3.786
     - 3.766
     - 3.819
   * - Centre gain after trim (dBohm)
     - 83.9 to 86.9
     - 85.40
     - 84.52
     - 86.57
   * - Transimpedance at f0 in a transient with an interferer at 3 f0 (dBohm)
     - 83.9 to 86.9
     - 85.47
     - 84.60
     - 86.64
   * - HD3, 10 uA peak at 1 MHz (dBc)
     - at most -50
     - -62.3
     - -59.3
     - -63.4
   * - Swing at bp for 10 uA peak (mV)
     - 
     - 187
     - 170
     - 205
   * - Input-referred noise at 1 MHz, worst of 0 and 5 uA (pA/rtHz)
     - at most 10
     - 8.70
     - 7.77
     - 9.16
   * - Supply power (mW)
     - at most 3.0 at tt
     - 2.82
     - 
     - 
   * - Phase margin of the Gm lock, worst of codes 0, 7, 15 (deg)
     - at least 60
     - 70.1
     - 72.8
     - 69.7
   * - Settling after the supply ramp, worst (us)
     - at most 100
     - 20.6
     - 15.3
     - 31.7
   * - Smallest Vds - Vdsat at rest (mV)
     - at least 50 (own row)
     - 170
     - 76
     - 87

At tt over ten mismatch samples, each trimmed on its own: f0 982.5 to 1011.7 kHz, Q 3.754 to 3.804,
centre gain 85.24 to 85.52 dBohm. At ff with bcs passives, 3.6 V and -40 C, HD3 is -50.9 dBc (own
row in CI).

Each OTA alone at tt with bias_trim at code 7 (``make ota``, schematic), 185 mV at 1 MHz on its
input:

.. list-table::
   :header-rows: 1

   * - OTA
     - Gm (uS)
     - Phase at 1 MHz (deg)
     - HD3 (dBc)
     - Output conductance (nS)
   * - g1, ota_resistor
     - 57.00
     - -0.45
     - -51.0
     - 40
   * - g2 and g3, ota_gyrator
     - 203.5
     - -0.43
     - -51.1
     - 142

Crossings of the ranges, from ``make crossings`` (crossings/crossings.toml, outside CI) of 2026-12-25 on
the circuits of commit eb69ea6, schematic, worst over the codes and photocurrents each bench runs:

.. list-table::
   :header-rows: 1

   * - Crossing
     - f0 (kHz)
     - Q
     - gain (dBohm)
     - HD3 (dBc)
     - noise (pA/rtHz)
     - headroom (mV)
   * - ff, bcs, 3.0 V, 85 C
     - 965.5
     - 3.813
     - 86.59
     - -63.4
     - 9.16
     - 88
   * - ss, wcs, 3.0 V, 85 C
     - 973.2
     - 3.716
     - 84.72
     - -51.9
     - 9.54
     - -207 (fails)
   * - ss, bcs, 3.0 V, -40 C
     - 988.9
     - 3.809
     - 86.38
     - -53.3
     - 7.49
     - 76
   * - ff, wcs, 3.6 V, 85 C
     - 989.8
     - 3.767
     - 84.71
     - -69.2
     - 9.48
     - 54
   * - ff, bcs, 3.6 V, -40 C
     - 993.8
     - 3.826
     - 86.37
     - -50.9
     - 7.36
     - 143

Start-up settles within 34 us at every crossing. Ten mismatch samples at slow, each trimmed on its
own, give f0 of 990.2 to 1027.2 kHz and centre gain of 84.39 to 84.67 dBohm.

Plots
-----

.. image:: response.png

Transimpedance after trim at the three corners, from the response bench of the run above.

.. image:: function.png

The whole circuit at tt with 10 uA at its centre frequency, 10 uA at three times that and 5 uA of
DC, from the function bench of the run above.

Not yet covered
---------------

The layouts of ota_gyrator, ota_resistor and cap_array, their DRC, LVS and extraction, and so the
extracted f0 and Q, are not built. The Verilog-A model, its fit and the dynamic range from it are
not built. The replica offset is 5.7 mV one sigma (``make offset``, 10 seeds at tt, schematic) against
the plan's 3 mV. Every open item is listed in signoff/pending.
