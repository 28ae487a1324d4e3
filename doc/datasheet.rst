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
phase of the gyrator gives Q near 3.8 and a centre gain of Q/(2 pi f0 C).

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
(the lower code on a tie). The same code then holds over supply and temperature. The benches found
code 7 at tt, 12 at slow and 2 at fast, and codes 5 to 9 over ten mismatch samples at tt.

There is no logic in the IP. The trim pins drive the DAC switch gates directly and must be held by
the microcontroller.

Electrical characteristics
--------------------------

Run: ``signoff run signoff/bandpass.toml`` RUN_NAME. Corners: tt is mos_tt with typical
passives at 3.3 V and 27 C, slow is mos_ss with wcs passives at 3.0 V and -40 C, fast is mos_ff with
bcs passives at 3.6 V and 85 C. Photocurrent 5 uA DC unless stated.

TABLE

Crossings of the ranges, from ``make crossings`` (crossings/crossings.toml, outside CI), schematic:

CROSSINGS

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
not built. The replica offset is 6.0 mV one sigma (10 seeds at tt, first bias_trim design) against
the plan's 3 mV. Every open item is listed in signoff/pending.
