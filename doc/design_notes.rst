Design notes
============

Each note below is a failure met while designing the filter, with its cause and fix. Figures name the
run that made them. Runs marked "exploration" were hand-run ngspice decks at tt, 27 C, 3.3 V with an
ideal bias in place of bias_trim; they are not part of CI and are not repeated by any make target.

Triode degeneration did not linearise the pair
-----------------------------------------------

The first ota_gyrator followed the textbook Krummenacher-Joehl ratio, input devices four times
stronger than the two triode devices (K = 4, input 40/1 um, degeneration 10/1 um, 62.5 uA a side).
Its HD3 at 185 mV of single-ended drive was -26 dBc and the small-signal Gm fell to half at the
swing peaks (exploration, DC sweep of the OTA with its output held at VREF).

The cause is square-law behaviour, which the hv devices follow closely at these currents. With the
triode gates tied to the input gates, the pair's transfer is exactly that of a plain differential
pair whose overdrive is the input device's own overdrive, with the current scaled by
beta3 / (beta1 + beta3). The triode devices therefore lower Gm at a given current without extending
the linear range. Sweeping K from 0.25 to 32 confirmed it: at a fixed input device the compression
at 185 mV stayed the same (0.84 of the small-signal Gm for 10/1 um, 0.47 for 40/1 um) while Gm
moved by a factor of four.

The fix is to set the linear range with the input overdrive and use the triode devices for the
last part of the Gm setting. The input devices are 0.35/2 um a finger at about 0.45 V of overdrive
and the triode devices 1.3/1 um a finger, so K = 0.13. That OTA gives 204 uS and HD3 of -47.4 dBc at
185 mV (exploration). The price is headroom: VREF sits at 0.57 vdd rather than mid-supply so that the
tail sources keep 0.25 V at the input troughs.

Mirror poles enhanced Q
-----------------------

With 2 um PMOS mirrors and 1 um cascodes, the filter peaked at 89.5 dBohm instead of 85.5 dBohm
and Q rose by about 60% (exploration, AC of the filter). Each gyrator OTA lagged 2.7 degrees at
1 MHz, and the gyrator's excess phase subtracts directly from 1/Q. The mirror gates are large
because the mirrors run at 0.25 V of overdrive, and the rppd degeneration raises the diode's
impedance by (1 + gm R).

Shortening the mirrors to 0.6 um (cascodes 0.4 um for PMOS, 0.45 um for NMOS) at the same W/L cut
the lag to 0.35 degrees an OTA. The remaining excess phase, about 1.1 degrees of g2 plus g3 at the
filter, still put Q at 4.13 (exploration). It is centred by the finger ratio, as the plan allows:
ota_gyrator went from 23 to 25 fingers and ota_resistor from 6 to 7. The ratio 3.57 with the
remaining lag gives Q = 3.84 at tt, 3.77 at ss, -40 C and 3.84 at ff, 85 C (exploration, ideal bias).
Under the lock g1 then settles at 206 x 7 / 25 = 57.7 uS, so the lock target k is 0.577 with
R_REF = 10 kOhm.

The trim search lost the mismatch sample
-----------------------------------------

ngspice 45 draws a new mismatch sample on every ``reset``, so the planned search with
``alterparam`` and ``reset`` compared 16 different dice. The search now changes the trim pin
sources with ``alter`` inside one run, which keeps the sample, and the measuring run after it
gets the same sample from the same ``.option seed`` (checked with a two-device deck: equal drain
currents across two runs with different sources, analyses and temperature).

bias_trim, first cut
--------------------

The first bias_trim was designed at tt against the 23- and 6-finger OTAs and then moved to the
7-finger replica with k = 50/87. Its benches ran in a scratch folder and are not in the project; the
failures it met are kept here because the fixes are in the cell.

* The DAC legs and the R_REF sink ran 4% high, which pulled vref down by 43 mV through the R_REF
  centre tap and put Gm 2.6% high. Every leg and the sink are now cascoded from one stacked diode, so
  the bottom devices sit at the diode's Vds.
* vref carried 15 nV/rtHz at 1 MHz while the R_REF centre tap was tied straight to it, from the
  noise of the weak-inversion sink. The tap now reaches vref through 208 kOhm with its own capacitor,
  and vref shows 3.5 nV/rtHz.
* With fixed cascode voltages the replica's output peaked at about 6.3 uA, short of the 7 uA that
  code 15 needs. The cascode biases now come from copies of the replica's branches, so they follow
  the lock.
* After a 10 us ramp at code 15 the lock took 94 us, because the DAC had pulled the replica output
  far below vref while vtail sat on its clamp. An NMOS follower (Xxclamp) now stops x about 0.3 V
  below vref, and the same case takes 33 us.

vtail clamp at the fast corner
------------------------------

The first clamp was a PMOS from vtail with its gate on a fixed tap of the vref divider. Its trip
point follows the PMOS threshold, so at ff, 85 C it took the full amplifier current at 1.02 V, below
the vtail that codes 13 to 15 need, and the loop bench found no crossing at code 15. The clamp now
senses the replica's own saturation edge: Xmc and Xtc copy one replica input and one tail finger,
so node sc follows the tail drains, and Xdet turns on when vtail exceeds sc by an NMOS threshold. Its
current is mirrored into Xsink. Two earlier versions were dropped. Pushing current into x instead of
clamping vtail oscillated at low supply during the ramps, and ngspice stopped with "timestep too
small". A mirror gain of 5 times 10 left the operating point at slow code 8 to the transient-op
fallback, with a wrong vtail of 1.06 V. These runs were made in a scratch folder with the OTAs as
they were before attempt 2 below. A start from vtail held at vdd recovered at every corner there,
and without Xsink it stayed latched. That check is not a project bench: an instant supply step
with vtail preset at vdd stops ngspice at the first step, so the project's startup bench covers the
latch with the two supply ramps and its test that the reference point is locked.

HD3 at the fast process, cold
-----------------------------

The second review asked for the distortion bench at ff with bcs passives, 3.6 V and -40 C. Attempt 1
was the design as it stood after the lock was in place: -46.5 dBc against -50, with code 2 and
200 mV of swing at bp (``signoff sim signoff/bandpass.toml distortion --corner fast --at temp=-40``).
The same design gives -57.9 dBc at tt and -54.5 dBc at slow (``signoff run signoff/bandpass.toml``).

The cause is the lock itself. It holds Gm, so the branch current follows
Gm^2 (1 + K)^2 / (2 beta1). Cold, beta1 is about 1.5 times its 27 C value and the ff devices add
more, while the bcs capacitors lower the Gm target by 9%, so the branch current falls to roughly
half of its tt value and the modulation index nearly doubles. The third-order terms of g2 and g3
partly cancel at bp, so the filter stays about 10 dB better than a single OTA at its own swing.

The first version of the OTA-alone bench (``make ota``) held the OTA's output at vref itself, so
the output current flowed into the vref divider and modulated it. Its HD3 figures (-28 dBc for the
gyrator OTA at ff, bcs, 3.6 V, -40 C) were wrong and are not used. The bench now holds the output at
a buffered copy of vref. With attempt 2 in place it gives -51.1 dBc for each OTA at 185 mV at tt,
-46.5 dBc at ss, wcs, 3.0 V, -40 C and -40.3 dBc at ff, bcs, 3.6 V, -40 C.

Attempt 2 raised the branch current by 1.35 at the same Gm. The input devices went from 2 um to
2.7 um long and the triode devices from 1 um to 1.35 um, which keeps K = 0.13 and lifts the input
overdrive by 1.35 under the lock. Every other device of the OTAs and the cascode-bias branch was
widened by 1.35 and the rppd degeneration made 1.35 times wider, so the voltages stay where they
were. HD3 at ff, bcs, 3.6 V, -40 C became -50.9 dBc, and tt -63.4 dBc, slow -59.3 dBc
(``signoff run signoff/bandpass.toml``, row ``hd3_fast_cold``). Supply power at tt went from 2.14 mW
to 2.82 mW. The row is met, so no third attempt was needed.

The extra current brought three more failures, each fixed as follows.

* Noise at the fast corner rose from 9.1 to 10.02 pA/rtHz, over the row. The largest terms were the
  NMOS turnaround devices, whose flicker noise at 1 MHz exceeded their thermal noise at L = 0.6 um,
  and their rppd degeneration. The turnaround became 0.9 um long at the same W/L and its
  degeneration 1.6 times larger (0.34 V at tt). Noise at fast is back to 9.16 pA/rtHz.
* At the fast corner code 15 no longer locked. The replica's tails left saturation because the
  longer input devices have a larger Vgs, and the cascode-bias branch, a plain copy of three tail
  fingers in saturation, then carried far more than the real tails and drove vcasn to 2.7 V and
  vcasp to 1.0 V, which cut off the replica's NMOS turnaround. The tails are now 5.6 um a finger
  (0.17 V Vdsat at tt), and the cascode-bias branch draws its current through a copy of three input
  fingers with their gates on vref (Xma above Xta), so it copies the tails at their real Vds.
* With the larger gmv the lock crossed over at 130 to 200 kHz with 66 degrees of margin. The loop
  capacitor went from 26.5 pF to 36 pF.

The fast-corner code-15 failure was first hidden by the loop bench. The clamped loop has |T| of
0 dB at 100 Hz, falling from there, and the first downward crossing at the bottom of the sweep read
as 178 degrees of margin. ``measure.phase_margin`` now refuses a loop whose gain at the bottom of the
sweep is under 20 dB, and a test covers the case.

Noise bench operating point
---------------------------

At tt with 0 uA of photocurrent the operating point failed, and ngspice's transient-op fallback
stopped in a wrong state (vref 1.79 V, vcasn 2.5 V, replica output 60 mV below vref). A transient
started from that state settles to the right point within 300 us, and a supply ramp at 0 uA reaches
the right point directly, so the circuit has no second stable state: the fallback ends before the
tens of picofarads on vref and the loop capacitor have settled. The noise bench now solves the
5 uA point first, which converges directly, and seeds both noise runs with its node voltages
(``.nodeset``). Each run still solves its own operating point.

Headroom at the slow process, hot
---------------------------------

``make crossings`` at ss with wcs passives, 3.0 V and 85 C gives -207 mV on the headroom row: at
rest the OTA tails and the cascode-bias copy of a tail (Xma and Xta, then Xpb) sit in triode, with
Vds about 0.13 V short of Vdsat (crossings/table.md, circuits of commit eb69ea6). f0, Q, gain, HD3
(-51.9 dBc) and noise (9.54 pA/rtHz) still meet their rows there, so the filter works, but the
tails have given up their output resistance.

The cause is the other side of the HD3 fix. Hot, beta falls to about 0.75 of its 27 C value, so
under the lock both the input overdrive and the tail overdrive grow by about 1.3, while vref is
still 16/28 of 3.0 V. The longer input devices of attempt 2 added about 0.15 V of Vgs, which came
straight out of the tail's Vds. vref cannot rise at 3.0 V because the PMOS output stack needs the
room at the cold end. This case stays open in signoff/pending; the next step is a vref that moves
up with temperature by about 1 mV/K, or tails and a cascode-bias copy with a smaller Vdsat.

Replica offset
--------------

The exact copy of ota_resistor in the lock has 5.7 mV of input offset at one sigma (``make offset``,
ten seeds at tt), against the 3 mV the plan asks for. The offset moves every Gm by Vos/V_R, which the
trim absorbs at the cost of trim range: the ten samples at tt trim to codes 6 to 9, and the ten at
slow stay inside the f0 and gain rows (``make crossings``).

A replica with every device twice as wide and twice as long (same W/L, four times the area, same
current) was tried as its own cell. It reached 2.8 mV (``make offset``), but the lock then holds a
device whose Gm follows temperature and supply differently from the slaves. The code found at 27 C
and 3.3 V put f0 at 1064 kHz at slow (``signoff run signoff/bandpass.toml``), outside the row, against
1013 kHz with the exact copy. That version was dropped. The exact copy stays, and the offset stays
open in signoff/pending. Four exact copies in parallel would reach about 2.9 mV but add about
0.85 mW, over the power row.

Start-up bench at ff, -40 C
---------------------------

The 1 ms supply ramp at ff with bcs passives, 3.6 V and -40 C stopped with "timestep too small" at
about 1.06 V of supply (``make crossings``). The bench's 10 uA reference sink was an ideal current
source, which drove the iref pin far below vss while the PMOS diode inside bias_trim could not yet
carry the current. A diode clamp on the pin only moved the stall to the diode. The sink is now a
10 uA source that fades out below about 0.3 V on the pin, as a real mirror output does, and the
start-up transient takes at most 100 ns steps. Every crossing then starts up within 34 us.
