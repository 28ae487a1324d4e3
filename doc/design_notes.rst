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

The clamp was removed in the range closure, where the lock must regulate with the tails a little out of
saturation (notes on the range closure below).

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

Dark operating point
--------------------

At tt with 0 uA of photocurrent the operating point failed, and ngspice's transient-op fallback
stopped in a wrong state (vref 1.79 V, vcasn 2.5 V, replica output 60 mV below vref). An AC run
around that state put f0 at 1518 kHz. A transient started from it settles to the right point
within 300 us, and a supply ramp at 0 uA reaches the right point directly, so the circuit has no
second DC operating point: the fallback ends before the tens of picofarads on vref and the loop capacitor
have settled. Newton, gmin and source stepping all failed from ngspice's zero start below about
3 uA and converged at 3 uA and above (tt, code 7, exploration).

Part of the cause was in the circuit. The PMOS that fed the vcasn diode copied the vcasp diode
Xda, which runs at a large overdrive on purpose, so it needed a large Vds and sat in triode over
much of the solver's path (and at high current in the real circuit, as the note on the cascode-bias copy shows).
With that branch fed from a plain mirror, the dark point converges plainly at every code, at 0 and
5 uA, at tt, slow, fast and at ss, wcs, 3.0 V, 85 C on the extracted OTAs; at ff, bcs, 3.6 V,
-40 C five codes at 0 uA still fall back (exploration, all 16 codes at each of those corners).

Every bench that reads a figure of the filter (response, function, noise, startup) runs at 0 and
at 5 uA, so both ends of the photocurrent range are judged. Each solves the 5 uA point first and
seeds its runs with those node voltages (``.nodeset``), and each run still solves its own point.
The driver refuses any log with the transient-op fallback, and ``tests/test_ngspice.py`` checks
that on a deck with no DC solution. At tt the two ends differ by 0.3 kHz in f0 and 0.01 dB in
function gain.

Headroom at the slow process, hot
---------------------------------

``make crossings`` at ss with wcs passives, 3.0 V and 85 C gives -207 mV on the headroom row: at
rest the OTA tails and the cascode-bias copy of a tail (Xma and Xta, then Xpb) sit in triode, with
the tails 124 mV short of Vdsat (crossings/table.md, circuits of commit eb69ea6). The lock is then
out of regulation (the replica output sits 0.33 V below vref and the vtail clamp holds vtail), yet
f0, Q, gain, HD3 and noise still meet their rows there. The case is now the project row
``headroom_ss_hot`` in CI.

The cause is the other side of the HD3 fix. Under the lock the input overdrive goes as Gm over
beta, and beta at ss and 85 C is about a third of its value at ff and -40 C, where HD3 sets the
input overdrive. The input devices then need about 1.6 V of Vgs (Vth 0.62 V, overdrive near 1 V)
at 3.0 V supply, and the tail and the PMOS output stack leave no room for it. Three attempts were
made, each on the circuits of commit c8d5333 with only the change named, and measured by
``signoff sim crossings/crossings.toml headroom`` (schematic):

1. vref at 18/28 of vdd instead of 16/28 (and the x clamp gate two units up). Worse: -408 mV. With
   the lock out of regulation the tails take more current as vref rises, so the input Vgs grew from
   1.60 V to 1.78 V and the tails stayed in triode. The slow corner fell to -67 mV (error amplifier
   tail) and the trim search failed at ss with bcs passives.
2. Tails 1 um long instead of 2 um (and their copies in bias_trim), for a smaller Vdsat. The tails
   improved from -124 mV to -94 mV, and the cascode-bias copy Xpb set the row at -244 mV.
3. Input devices 2.25 um long instead of 2.7 um (K kept), for a smaller overdrive. The tails came
   to +4 mV and the row to -95 mV (Xpb), but HD3 at ff, bcs, 3.6 V, -40 C went to -48.9 dBc
   against the row's -50 (``signoff sim crossings/crossings.toml distortion --corner ff_bcs_m40c``).

A fourth change, made for the code-15 cases below, fed the vcasn branch from a plain PMOS mirror
and took Xpb out of the count, which raised the row to -131 mV. The tails themselves stay 124 mV
short. The third attempt shows the trade directly: the same input overdrive sets HD3 cold on the
fast process and the input stack hot on the slow one. The row stays open with its best figure, the
design as it stands (-131 mV on the extracted OTAs, sign-off run of the README's results). The
plan's four code-15 cases are rows too (``headroom_code15`` at slow and fast,
``headroom_code15_ss_hot``, ``headroom_code15_ff_low``), and the next note covers them. Those three
rows have had no attempt of their own yet.

The range closure (below) showed why: at ss, 3.0 V and 85 C no vref keeps both the tails and the output
cascodes saturated.

Replica offset
--------------

The exact copy of ota_resistor in the lock has 5.7 mV of input offset at one sigma (``make offset``,
ten seeds at tt, schematic), 5.7% of V_R against the 3% the plan asks for. The offset moves every
Gm by Vos/V_R, which the per-die trim absorbs at the cost of trim range: every mismatch sample runs
its own trim search, and the ten samples at tt in CI trim to codes 5 to 10. Three attempts, each on
the circuits of commit c8d5333 with only the change named:

1. V_R = 200 mV (R_REF doubled, every DAC leg doubled so that k doubles). The offset is unchanged
   in millivolts, so Vos/V_R became 2.86%, which meets the 3%. But the replica's two branches then
   carry about 25% more and 25% less than the slaves, and its PMOS loads and cascodes fell to 30 mV
   of Vds - Vdsat at slow and 38 mV at fast (``signoff sim signoff/bandpass.toml headroom``),
   under the headroom row's 50 mV, which was met. f0 also moved up 2.6% from 27 C to -40 C at tt,
   from the replica's compression at 200 mV.
2. V_R = 200 mV with the cascode-bias diode Xda and its copy Xpb widened to 12 and 24 um (and the
   resistors above them lengthened). No size kept both the replica's side-1 PMOS load (short of
   Vds at slow) and its side-2 cascode (short at fast) above 50 mV. The side-1 load went into
   triode at slow and at tt.
3. A replica of the 25-finger cell at V_R = 100 mV, locking g2 directly. 3.11 mV one sigma, 3.1%
   (a copy of the offset bench with ota_gyrator, ten seeds), and 3.54 mW at tt
   (``signoff sim signoff/bandpass.toml power --corner tt``) against the 3.0 mW row.

The exact 7-finger copy at V_R = 100 mV stays, and the offset stays open in signoff/pending with
the best figure of the three attempts.

The range closure replaced the replica with ota_replica at V_R = 200 mV (below): 1.6% of V_R.

Cascode-bias copy left saturation at high current
-------------------------------------------------

At code 15 the fast corner carries about 2.8 times the current of code 3, which the trim picks
there. The headroom row at code 15 read -326 mV at the fast corner (extracted, ``signoff sim
signoff/bandpass.toml headroom``, circuits of commit 6e0c485). The worst device was Xpb, the PMOS
that fed the vcasn diode as a copy of the vcasp diode Xda. Xda runs at a large overdrive on
purpose, to give the PMOS mirrors their Vds margin, so any copy of it needs that overdrive as Vds,
and at high current the vcasn diode left it far less. vcasn then rose to 2.66 V.

The vcasn branch now takes its current from its own copies of three replica input and tail fingers
(Xmb, Xtb) through a plain PMOS mirror (Xpn, Xpb at 0.25 V of overdrive). The same run gives
-62 mV at fast code 15 (the output cascodes PC2o are now the worst), 130 mV at tt code 15, and
-131 mV at ss, wcs, 3.0 V, 85 C. Power at tt rose by 0.03 mW. At the remaining fast code-15 case
the chain from vdd through RP, the PMOS mirror, its cascode, the NMOS cascode and the NMOS
turnaround with its RN degeneration needs about 3.5 V at 2.8 times the current. At ff, bcs, 3.0 V
and 85 C and at ss, wcs, 3.0 V and 85 C the lock itself leaves regulation at code 15, with the
tails in triode. Two more attempts were made on the three code-15 rows, each on commit 28a6ba6 with
only the change named (``signoff sim signoff/bandpass.toml headroom --schematic``):

1. PMOS cascodes twice as wide, for less Vdsat. Worse: -76 mV at fast, because the wider cascode
   also takes less Vsg, and Q fell by 0.01.
2. The NMOS turnaround's degeneration RN 25% shorter (and its copy Xrq in the vcasn branch). Fast
   code 15 went to -67 mV, now set by the cascode-bias branch (Xma) and the replica's NMOS
   cascode; ss hot at code 15 to -132 mV and ff at 3.0 V to -127 mV, both set by the tails. But the
   input noise rose by 0.26 pA/rtHz at tt and at fast (schematic, 9.16 to 9.42 at fast), which would
   leave the hottest crossing at about 10.0 against the noise limit. Dropped.

The three rows stay open with the figures of the first change, which is kept.

Start-up bench at ff, -40 C
---------------------------

The 1 ms supply ramp at ff with bcs passives, 3.6 V and -40 C stopped with "timestep too small" at
about 1.06 V of supply (``make crossings``). The bench's 10 uA reference sink was an ideal current
source, which drove the iref pin far below vss while the PMOS diode inside bias_trim could not yet
carry the current. A diode clamp on the pin only moved the stall to the diode. The sink is now a
10 uA source that fades out below about 0.3 V on the pin, as a real mirror output does, and the
start-up transient takes at most 100 ns steps. Every crossing then starts up within 34 us.

f0 drifts with temperature
--------------------------

With R_REF all rppd, one trim code gives f0 of 1014.7 kHz at -40 C, 1000.9 kHz at 27 C and
987.7 kHz at 85 C at tt (``signoff sim signoff/bandpass.toml response --corner tt --at
temp=-40,85``, circuits of commit c8d5333, schematic). rppd rises by 170 ppm/K, so the locked Gm
falls as it warms, and the replica's compression at V_R adds a little more cold.

We tried making a twelfth of R_REF rhigh, whose coefficient is -2300 ppm/K (each half rppd 2 by
35 um in series with rhigh 8 by 2.3 um). R_REF then rose 0.6% from 27 C to -40 C and fell 0.1% to
85 C, and the same run gave 999.9, 1000.7 and 999.6 kHz. But it also raised the locked Gm at the
fast corner by about 2.6% (1.1% from the temperature, 1.5% from rhigh's bcs corner, which is 25%
low against rppd's 10%). At code 15 the lock there already sat at the edge of its clamp, and with
the extra Gm it left regulation: the loop bench found only 19.7 dB of loop gain at 100 Hz and
refused the run (``make test``, circuits of commit b5044e5), a row that had been met. The mix was
taken out, and R_REF is rppd alone again. The drift stays, and f0 after trim holds its row at
every corner and crossing with it (results table, crossings table).

In the range closure the lock regulates without a clamp, and 15% of R_REF is rhigh again (below).

Extracted excess phase raised Q
-------------------------------

With the drawn OTAs and capacitor array in the filter, Q went from 3.79 to 4.20 at tt and the centre
gain from 85.40 to 86.31 dBohm, and the fast corner read 87.28 dBohm against the 86.9 limit
(``signoff sim signoff/bandpass.toml response``, circuits of commit 3b06bad without the resistor
below). Each drawn OTA lags 1.1 to 1.3 degrees at 1 MHz against 0.45 on the schematic
(``signoff sim signoff/ota_gyrator.toml transconductance``), mostly from the wiring on the mirror
nodes d1, d2 and dn. The gyrator turns a lag phi into a negative conductance of about
g2 g3 phi / (w0 C2) on bp, which undoes part of g1's damping.

Moving g1 and the replica to 8 fingers (k retargeted to 50/76) brought Q to 3.60 but the gain to
84.05 dBohm at slow and power to 2.92 mW, and was dropped. A resistor Rc in series with C2 gives
back g2 g3 Rc of damping without touching g1. Rc is one rppd inside cap_array, between lp and the
C2 units, about 134 Ohm. Its thermal noise reaches bp as that of a 5.8 uS conductance, about
0.3 pA/rtHz.

Rc was first 10 by 5 um. With it the trim search of two of the ten tt mismatch samples fell to the
transient-op fallback at one code, with the kit's resistor model warning that the voltage across
Rc's internal nodes passed its vmax during the Newton iterations. Replacing Rc with an ideal 1 Ohm
resistor, or drawing it 20 by 10 um or 40 by 20 um at the same value, let the same sample converge.
Rc is now 20 by 10 um. The operating point stays fragile at a few codes of some samples all the
same, and the OTA-alone bench of ota_resistor fell back at tt after the vcasn change below. Every
operating point is now taken in two tries (``ngspice.converged_point``). Newton first starts from
zero; where it fails, ngspice runs a 2 ms pseudo-transient from zero (its ``optran``, long enough
for vref and the loop capacitor to settle) and Newton starts again from that state. The settled
state is only a start and never a result, and a point that Newton still cannot solve fails the run.
The trim search solves code 7 this way and starts every code's AC run from it, and every bench
seeds its runs with its own 5 uA point.

Rc is in the schematic too, because LVS compares against it, but the schematic OTAs lag less than
the drawn ones. The schematic-only view therefore reads low: Q 3.44, 3.36 and 3.53 and 84.58,
83.53 and 85.91 dBohm at tt, slow and fast (``signoff sim signoff/bandpass.toml response
--schematic``, commit 28a6ba6). Its slow gain is under the 83.9 limit. Only the extracted view is signed off, and
the model still to come must carry the excess phase.

Extracted filter ran ten times slower
-------------------------------------

Magic's netlist of a drawn OTA has each finger as its own device, about 650 in ota_gyrator, and the
response bench at tt went from 42 s to 8 minutes on it. ``make extracted`` runs our own
capacitance extraction of the same GDS (layout/extract.tcl) and merges the fingers that share all
four nets into one device with ng fingers (layout/extracted.py), summing widths, junction areas and
perimeters and keeping every capacitor. It names nets and devices as the schematic does, so the
headroom and noise benches print XM1, XT1 and so on. signoff checks that the result matches the
schematic and holds Magic's capacitance. The same bench takes 46 s on it. The blocks' own
configurations sign off on signoff's extraction.

The merged netlist also sets pre_layout=0, which drops the kit model's own estimate of the gate
fringe and overlap that the extraction already holds. Without it Q read 1% higher.

Loop bench lost the extracted cells
-----------------------------------

The first run on the extracted cells stopped the loop bench with "unknown subckt ... ota_resistor".
The bench rebuilt the cell list from the netlist's ``.include`` lines only, and the extracted cells
stand inline in that netlist. It now replaces just the bias_trim include and keeps the rest, and a
test covers both.

Verilog-A model not loaded in the command benches
-------------------------------------------------

The model (model/ota.va, compiled by ``make build/ota.osdi``) is named in the configuration's
``[spice] osdi`` key, but that key only reaches the start-up file that signoff writes for its own
decks. ``ngspice.run`` copies the PDK's .spiceinit beside every deck of a command bench, and
ngspice reads that one instead, so a test deck of the model filter run that way stopped with
"Unknown model type ota". The model bench and the HD3 sweep therefore load the model in each of
their decks with ``pre_osdi``, which ngspice runs before it reads the circuit.

Model against the transistors
-----------------------------

With each OTA fitted at its corner and trim code, the model filter lands 0.4 to 0.65% above the
transistor filter in f0 (limit 2%) and about 1% below it in Q
(``signoff sim signoff/bandpass.toml model --corner tt``, then slow and fast, at 5 uA):

======  ====  ====================  ====================  ====================  =============
Corner  Code  f0 (kHz), model and   Q, model and          Noise at 1 MHz        Dynamic range
              transistors           transistors           (pA/rtHz)             (dB)
======  ====  ====================  ====================  ====================  =============
tt      7     989.8 and 984.8       3.740 and 3.782       8.61 and 8.65         64.9
slow    12    1002.5 and 998.2      3.666 and 3.700       7.70 and 7.73         65.8
fast    3     1004.7 and 998.9      3.826 and 3.879       9.44 and 9.49         64.2
======  ====  ====================  ====================  ====================  =============

At 0 uA the f0 error is 0.50 to 0.65%. We have not traced the constant offset in f0 yet. The
bias generator is not modelled, so vref is an ideal source in the model filter and the OTAs are
fitted with ideal sources on their inputs. The noise of vref is then missing from the model, and
the noise of the shared bias lines is counted in each OTA as if it were independent.

Planted fault on the model
--------------------------

The second circuit fault had to move a figure of the model. A fault in an OTA schematic would not
do, since the benches simulate the OTAs as extracted from their layouts, so it sits in bias_trim,
the one block simulated as schematic. We tried three slips on a copy of the netlists at 617e62b's
circuits:

* The vref capacitors Xcr1 to Xcr3 drawn at 7.5 by 7.5 um. The transistor filter's Q rose to 5.4
  and its noise to 11.8 pA/rtHz at tt. The model holds vref ideal and its fit drives each OTA
  against vref, so it cannot see this slip, and the transistors' f0 moved only from 984.5 to
  983 kHz, far too little for model_f0. The model bench was not run on it.
* The vtail capacitors Xct1 and Xct2 drawn at 7.5 by 7.5 um. The noise at the fast corner rose only
  from 9.49 to 9.66 pA/rtHz, because the tails' noise is common to both sides of each pair.
* The vcasn diode Xdb at w = 13.5 um in place of 1.35 um. vcasn drops and the NMOS turnaround and
  output sinks leave saturation. The model bench on that copy fitted g1's go at 996 nS (39 nS
  without the fault) and its excess phase at -4.6 degrees (-1.4), and its model_f0 read 2.007% at
  0 uA. The transistor filter's Q rose to 4.79 and its gain to 87.46 dBohm at tt, and the headroom
  row read -389 mV.

The third is kept as tests/faults/vcasn_diode_width.patch and aimed at the Q row, which the short
response bench judges. The model_f0 row only just caught it, so it is not the row the fault names.

Photodiode capacitance
----------------------

The design takes 2 pF of photodiode out of C1. On a copy of the bench fixture with 3 pF, the
response bench met every row at the three corners. With 5 pF the slow corner trimmed to code 14
and its gain read 83.81 dBohm, under the limit of 83.9, because the trim raises g1 with g2 to
recentre f0 (``signoff sim signoff/bandpass.toml response --samples 0`` on 617e62b's circuits).
The datasheet therefore allows 2 to 3 pF. This is not a row of the specification, which names
2 pF.

Dynamic range left out the bias noise below f0
----------------------------------------------

The model bench first took the dynamic range from the model's output noise integrated from 10 kHz
to 100 MHz and referred to the input by the centre gain (64.9, 65.8 and 64.2 dB at tt, slow and
fast, ``signoff run signoff/bandpass.toml`` on 617e62b). A reading of the model against the
transistors' noise record showed that the model's input noise is 2 to 3 times too low below
about 300 kHz. At 100 kHz three quarters of the transistors' noise power at bp comes from
bias_trim (the R_REF source and sink mirrors Xnsink, Xndac, Xpfeed and Xpsrc, reaching vref through
the tap), which the model, with vref ideal, does not carry. Only near f0 do the two agree (within
0.6% at 1 MHz).

The row now takes the specification's figure, the model's input noise at 1 MHz over the 411 kHz
noise bandwidth. The whole-band integral is printed beside it as
``model.dynamic_range_integrated_db``.

vref then got a model of its own, the module reference in model/ota.va: a Thevenin source with c
to vss and an output noise current, fitted from bias_trim alone at the corner's code. bias_trim's
vref looks like 88 kOhm with 25.5 pF at tt, and the current that its voltage noise implies is
white above about 1 MHz and rises below with an exponent of about 0.5 behind a pole near 150 kHz
(the tap filter). A plain white-plus-flicker fit could not follow that, so the low-frequency part
has its exponent and pole fitted on a grid; the fit holds the density within 2.9% at every corner.
With it the model's input noise follows the transistors' within 16% from 10 kHz to 10 MHz at tt,
against 2.7 times under before, and the whole-band dynamic range reads 63.7, 64.2 and 63.2 dB at
tt, slow and fast, as on the transistors' own spectrum (``signoff sim signoff/bandpass.toml model
--corner tt,slow,fast`` on 3be05c8). That misses 64 dB at tt and fast, which the stretch row,
judged on the specification's figure (65.1, 66.1 and 64.3 dB), does not show. f0, Q and the gain
of the model filter did not move with vref's impedance, so the 0.5% offset in f0 does not come
from vref.

Test tolerances at femto scale
------------------------------

pytest's approx has an absolute tolerance of 1e-12 by default. Every capacitance in femtofarads and
every noise density in A^2/Hz therefore passed whatever its value: a copy of the model with cinn
doubled still passed its round-trip test, and so would the extraction test's wiring capacitances.
The tests of the model and of the extraction merge now set the absolute tolerance to zero. A copy of
the model with go, cinp, cinn, sw or sf doubled, cout halved or the output's sign swapped now fails
the round trip, which also runs the bench's own control and reading code on a known model in the
g1, g2 and g3 roles.

Mismatch sweep saw a netlist rebuilt part-way
---------------------------------------------

The first 100-sample mismatch run read one tt sample at 918.2 kHz after its own trim search had
found 981.9 kHz at the same code. signoff includes build/bias_trim.spice where it lies rather than
a copy, and the make prerequisites of another run had rebuilt that netlist from the redrawn
schematic while the sweep was going. That run was discarded. The sweep targets now take a checksum
of every netlist before and after the run and flag a change in the record, and the mismatch record
lists any tt sample whose response lies more than 0.5% from its own search. The committed record
comes from a second run with no change flagged.

Range closure: the lock out of regulation hot
---------------------------------------------

Runs on 81ca0ef showed the lock out of regulation at ss, wcs, 3.0 V and 85 C in every die, a supply
transfer of -10.5 to -14.3 dB at 1 MHz, an f0 spread of 6.3% one sigma at a fixed code, and dice at
3.6 V and -40 C whose operating point no path found. The notes below follow the bias_trim that
replaced it. Runs marked exploration were hand-run decks in a scratch folder on the extracted OTAs
and capacitor array with the bias netlist named, at 5 uA; the rest name their command and commit.

**Where vref can sit.** With the lock regulated and vref swept as an ideal source (exploration, the
old bias with its error amplifier replaced by an ideal loop), the OTA tails at ss, wcs, 3.0 V, 85 C,
code 12 leave saturation below vref = 1.85 V and the output cascodes PC1o and PC2o above it, both
about 100 mV short at the crossing point. At rest bp sits at vref, so the output branch needs the
RP drop, P1o and PC1o above vref while the tail and the input Vgs (1.6 to 1.75 V hot on the slow
process) need room below it. At 3.0 V the two do not fit, whatever vref does. At ff, bcs, 85 C and
code 15 (about 230 uA a branch in g2) the turnaround branch alone needs about 3.7 V (RP 0.62 V, P2o
and PC2o 0.38 and 0.34 V over Vdsat, N 1.25 V, RN 1.0 V), which does not depend on vref either.
Every other case we ran has an open window.

**vref from the stack ran away.** We first took vref from a servo that held a copy of two tail
fingers at 0.4 V of Vds under a copy of two input fingers whose gate was vref. At tt it gave the
tails 0.2 V of margin. At ss, wcs, 3.0 V, 85 C, code 15 it found a second operating point
(exploration): a higher vtail raised the input Vgs, the servo raised vref, the output cascodes went
into triode, the replica's Gm fell and the lock raised vtail again, ending at vref = 2.76 V with
262 uA a branch. A ceiling clamp on the servo's output from vcasp collapsed with the current it was
meant to limit, and one from two PMOS Vsg below vdd left a second point at ff, bcs, 3.6 V, 85 C,
code 15 (vref 2.55 V, 309 uA). vref is now a fixed fraction of vdd, 17/28 instead of 16/28, which
sits inside every open window above and near the best point where the window is closed, and which
does not depend on the OTA current, so the loop has nothing to run away with.

**The error amplifier at a high vref.** Its PMOS pair sat at vref, and at 3.0 V with vref near 2 V
its tail had no room. x and vref now each drive an NMOS source follower (6 by 4 um, two fingers)
and the pair compares the follower outputs near 1 V. The followers first had their sinks on vtail,
copying the OTA stack. A 10 us supply ramp at tt then latched (exploration): with vtail high both
follower outputs were pulled to ground and the pair lost its input. With vtail-free sinks the same
ramp went into a limit cycle of about 125 us, because the x clamp, then an NMOS follower gated by
vref, let x fall 1 V below vref, past the followers' range, while the integrator wound up. The
sinks now copy the reference mirror (0.8 uA each) and the x clamp's gate sits at 22/28 of vdd, so
x stops 0.3 to 0.6 V under vref. The old vtail clamp is removed: where the window is closed the lock
must regulate with the tails a little out of saturation, and the clamp held vtail there instead.

**Cascode biases at high current.** The vcasp diode was 16 times weaker than the three PC fingers it
copied, so its margin grew with the current: 200 to 700 mV over Vdsat for the PMOS mirrors at code
15, while the cascodes above them fell out. Its current copy (three input fingers over three tails)
also went into triode there. Each branch is now one tail finger on vtail, into a copy of RP for one
finger (133 um of 0.5 um rppd) and a diode about 7 times weaker than a PC finger (1 by 1.9 um) for
vcasp, and through a PMOS mirror into a diode 7 times weaker than an NC finger over the RN copy for
vcasn. The open-window cases keep 57 mV or more on every device (below).

**Replica offset and the drift of f0.** The replica's offset split as input pair 4.0 mV, P mirrors
2.9, N mirrors 3.3, RP 2.4, RN 1.1 and tails 1.0 mV one sigma (exploration, each group drawn twice
as wide and long in turn, 20 seeds). Any change of the input, triode or tail lengths moved the
replica's Gm against ota_resistor by -12% to +9% over the corners at the same bias, so those keep
the OTA finger. ota_replica has 10 fingers of that geometry with the mirrors and their rppd three
times wider and longer: 3.18 mV one sigma (``make offset``). Three attempts at the rest:

1. V_R = 200 mV with RP of the replica's heavier side at 0.8 and the lighter side at 1.33 of the
   slaves' value, to keep both sides saturated under the 25% split. f0 moved +3.0% from 27 to -40 C
   and -2.2% to 85 C at tt (``signoff sim signoff/bandpass.toml response --corner tt --at
   temp=-40,27,85``, exploration netlist), against +1.4% and -1.3% before. A symmetric replica
   brought it back to +1.5% and -1.3%, so the asymmetric degeneration was the cause.
2. V_R = 150 mV, symmetric RP at 0.75 of the slaves'. Offset 2.1% of V_R, drift +2.1% and -1.7%,
   but 30 dice at a fixed code spread 2.8% one sigma, over the 2.5% target.
3. V_R = 200 mV (1.6% of V_R) with 15% of R_REF in rhigh, whose -2300 ppm/K cancels the drift:
   +0.4% at -40 C and +0.1% at 85 C. This was dropped once before because the lock at fast, code 15
   then left its vtail clamp. With the clamp gone the lock error there reads about 1.6 mV. rhigh's
   25% corner against rppd's 10% moves the codes by about half a code at slow and fast, and R_REF is
   retuned so that tt trims to code 7 near 986 kHz. That is kept.

The 25% split at 200 mV then set the replica's own headroom. With its RP at 0.75 of the slaves'
value the lighter side's diode cascode PC2 kept only 47 mV at ff with wcs passives, 85 C, code 13,
and 28 mV at code 15; at 0.85 the heavier side's P1 kept 48 mV at slow, code 13 (exploration). At
0.8 the worst of those cases keeps 53 mV.

**Supply rejection.** With vref at 17/28 of vdd behind a filter, vref itself carries under -60 dB of
vdd at 1 MHz. What is left is the OTAs: with every bias line an ideal source (vcasp following vdd),
bp reads -42.2 dB at tt (exploration), because each OTA's output node couples to vdd and to nodes
that follow it (the vdd rail 25 fF, cp1 36 fF and cp1o 13 fF in ota_gyrator's extraction, and the
PC1o drain junction). The real vref added about 1 dB more, not from vdd through the divider but from
the currents those nodes inject into the OTA inputs on vref: doubling vref's last capacitor to
67 pF took tt from -41.0 to -42.2 dB. A decoupling capacitor from vcasp to vdd made the fast corner
worse (-39.6 dB), because vcasp's own slight lag partly cancels the OTAs' coupling, and was dropped.

**vref settling.** The filter must take vdd down by 60 dB at 1 MHz and still let bp settle within
100 us of a 10 us ramp. Two sections of about 9 us settled bp at the slow corner in 97.5 us, and the
reviewed ladder of 208 kOhm sections would have taken over 100 us. Three sections (the divider's
86 kOhm into 25 pF, 77 kOhm into 34 pF, 39 kOhm into 67 pF) and two NMOS precharge devices gated at
22/28 of vdd, which bring vf and vref to within about 0.3 V and are off at rest (under 50 pA at ff,
85 C), settle it in 92 us at slow (``signoff sim signoff/bandpass.toml startup``).

**Operating point at 3.6 V and -40 C.** Newton from ngspice's zero start failed in 5 of 72 cases
with the old bias (six dice each at ff, bcs and ss, wcs, 3.6 V, -40 C, codes 0, 7 and 15, 0 and
5 uA; exploration), all but one at code 15. Removing the vtail clamp alone left 3, and removing the
cascode-bias input copies as well left 18, so no single device was the cause. With the new bias the
same 72 cases and 72 more at ss, wcs and ff, bcs at 3.0 V and 85 C all converge by Newton from zero.

**Noise of the followers.** The lock's crossover moved up to 150 to 500 kHz with the 33 kOhm nulling
resistor, and the followers' sinks then reached vtail at 1 MHz: the input noise at tt rose from 8.65
to 9.02 pA/rtHz. Wider followers (6 by 4 um) on longer sinks (1 by 8 um a finger) brought it to
8.84, and the larger vref capacitor later to under the old figure at fast (9.23 against 9.49).

**Headroom rows, later attempts.** With the changed bias the rows at the trimmed code and at code
15 at slow are met (61 and 70 mV), and four stay out of reach as the window analysis says
(``signoff run signoff/bandpass.toml`` on dc173f8): at ss, wcs, 3.0 V, 85 C the output cascodes PC2o
are 353 mV short at the trimmed code and 703 mV at code 15; at ff, bcs, 3.6 V, 85 C, code 15 the
output cascodes PC1o 405 mV; at ff, bcs, 3.0 V, 85 C, code 15 the turnaround branch 1065 mV. The
shortfalls are larger than in the exploration runs, because rhigh's wider corners moved the trimmed
codes and the currents at code 15. In each of them the lock regulates (lock error at most
5.2 mV). Meeting them takes a change of the OTA cell: less
RP and RN drop costs noise at the fast corner, and a smaller input overdrive costs HD3 at ff, -40 C.

**The iref node stalled the solver.** ``make crossings`` on 34bcc42 still found one slow mismatch
die (sample 2, code 13) whose operating point Newton did not solve from zero and whose 2 ms
pseudo-transient stopped with "timestep too small" on the iref node, and the start-up ramp at ff,
bcs, 3.6 V, -40 C stopped the same way at 50 ns steps. iref is the gate line of four PMOS mirrors
and the diode, and the pin's own capacitance is to vss. With 2.4 pF of cap_cmim from that line to
vdd both decks ran through, and Newton solved the slow die from zero. The capacitor also keeps the
mirror gates on vdd when the supply moves. Where a pseudo-transient from zero still stalls, the
benches now try one with the supplies ramped over 10 us before they give up (a hand change of the
failing deck showed that it settles the same die).

**Start-up transient stopped on iref.** With R_REF's rhigh pieces drawn 4 by 4.4 um the start-up
bench at the slow corner, code 15, stopped 2.5 us after the 10 us ramp with "timestep too small"
on the iref node, with every node still moving smoothly (``signoff run signoff/bandpass.toml`` on
6b56c43). The same deck ran through with the pieces 8 by 8.8 um, with rppd in their place, or with
50 ns instead of 80 ns steps, and the crossing at ff, bcs, 3.6 V, -40 C then stopped the same way
during the ramp (``make crossings`` on e4e6b88). The pieces are now 8 by 8.8 um and the bench takes
at most 50 ns steps, which doubles its run time.

**Crossings where the window is closed.** ``make crossings`` on the changed bias (table in
crossings/table.md) meets f0, Q, gain, noise, the lock error and the mismatch rows everywhere. At
ss, wcs, 3.0 V, 85 C, where no vref keeps every device saturated, HD3 reads about -49.8 dBc and the
supply transfer about -26 dB, and at ff, bcs, 3.0 V, 85 C, code 15 the lock regulates but the
start-up transient overshoots to vtail = 1.7 V and settles in about 220 us (a 600 us run of the
same deck). These are listed in signoff/pending with the headroom rows, since they share the cause.

Second cut of the OTA: the budget at 3.0 V, 85 C
------------------------------------------------

The range closure left one case where the OTA stack does not fit: ss with wcs passives at 3.0 V and
85 C, trimmed code 13. The second cut replaces the symmetrical OTA with the simple mirrored output.
The budget below was worked by hand from the landed cell's operating point at that corner (g2 at
5 uA, 146.7 uA a branch) before the new cell was sized. The lock holds Gm, so the input, triode and
tail devices keep their per-finger current in the new cell, and the input Vgs (1.684 V) cannot
fall, because HD3 at ff, bcs, -40 C sets the input overdrive.

At rest bp and lp sit at vref. With the 10 uA tone the output node rises by the swing (185 mV)
plus lp's offset at 5 uA (24 mV). On the input side the tail under the falling gate loses
max(v - dVgs, dVgs), 65 to 105 mV at this corner's modulation of 0.13, and 24 mV more at 0 uA,
where lp's trough is deeper. Every margin below is zero at the peak of the swing.

===============================  ==================  ===================  ==================
Item                             Landed cell (V)     Target (V)           How
===============================  ==================  ===================  ==================
RP drop                          0.48                0.24                 half the resistance
P1o Vdsat                        0.31                0.31                 noise-limited
PC1o Vdsat                       0.37                0.20                 2.5 times wider
Output peak above vref           0.21                0.21
Sum above vref                   1.37                0.96
Input Vgs                        1.684               1.684                HD3-limited
Tail Vdsat                       0.246               0.17                 twice as wide
Tail's loss in the trough        0.13                0.13
Sum below vref                   2.06                1.98
Total                            3.43                2.94                 against 3.0
===============================  ==================  ===================  ==================

So the output stack wants vref at or below 3.0 - 0.96 = 2.04 V and the input stack at or above
1.98 V. 17/28 of vdd (1.82 V) is too low, and 19/28 (2.04 V) sits at the top of that window at
3.0 V. At 3.6 V the same fraction leaves 1.16 V above vref, ample on both sides.

Two more constraints come with the new cell and not with the old one:

* M1's drain carries a cascode and then the P1 diode, whose gate sits at vdd - RP drop - Vsg(P1),
  about 1.56 V at this corner. From M1's source (vref - 1.684 = 0.36 V) that leaves 1.2 V for
  M1's Vdsat (0.75 V), the cascode's Vdsat and the swing of g2's input, which moves M1's source
  by up to 0.185 V.
* M1 and M2 must sit at the same Vds, or the difference of their channel-length modulation is a
  systematic offset current in every OTA and in the replica.

The code-15 rows need about 70 mV more Vgs at this corner, so they are not the design target, and
the budget above is for every die at its own trimmed code.

Second cut of the OTA: as built
-------------------------------

The cell follows the plan's simple mirrored output with these changes, each argued in the notes
below: the cascodes of M1 and M2 have their gates on a filtered bias line vcasn instead of on M1's
own source, a neutralising capacitor Cx sits on the output mirror, the gyrator OTA has 26 fingers
rather than 25, and the replica's PMOS mirror is three times wider and longer than the OTA finger.
As first built (313fc4c), per finger the devices were M1 and M2 0.35/2.7 um, M3 and M4 1.3/1.35 um,
T1 and T2 22.4/2 um (four times the landed width), MC1 and MC2 8/1.4 um, P1 and P1o 2.05/0.6 um,
PC1 and PC1o 8/0.4 um, with RP of 26.5 kOhm a finger (0.38 of the landed value), and vref was
19/28 of vdd and vcasn 23/28, each from the rppd divider through its own filter. The review of the
built cell (last note) changed the input, triode and tail sizes, vcasp's drop and the divider; the
cell as it stands is that of f875381. Runs marked exploration below were ``signoff sim`` on a
configuration of our own in build/ with hand-edited copies of the netlists, or hand-run decks of
one OTA biased by ideal sources; they are not repeated by any make target.

**M1 alone cascoded left an offset.** With only M1 cascoded, M1 sat at 0.75 V of Vds and M2, whose
drain is the output at vref, at 1.7 V. Channel-length modulation then made 135 against 144 uA at
ss, wcs, 3.0 V, 85 C, an offset current of 8.8 uA, or 43 mV at the input of g2 (exploration, one
OTA). M2 now has the same cascode, so both input devices sit at one Vds.

**A cascode biased from the input coupled the supply into bp.** The plan's cascode follows M1's
source. We first tied its gate to M1's gate, which keeps M1 at Vgs(M1) - Vgs(MC1) whatever the
signal. Room for M1 then asks for a small Vgs(MC1), and with the body effect that took a wide
device: at 0.5 um long, M1 kept 4 mV over Vdsat at ss hot with 4 um a finger and 74 mV with 20 um
(exploration); the filter below used 16 um at 0.45 um. The
filter built that way read -27 dB of supply transfer at 1 MHz (-26.4 dB at fast), against -40.
One OTA alone with 1 V on vdd pushed 405 nA into its output at 10 kHz and 1.5 uA at 1 MHz. Two
mechanisms add up. The P1 diode's gate d1 follows vdd, and M1's current moves with it through
M1's gds behind the cascode: M1 sat at the edge of saturation with A_i = 14, and the 0.45 um
cascode has a gain of 35. The capacitance from d1 to ground, mostly the wide cascode's drain and
gate overlap (about 230 fF), draws a current from P1 that P1o copies to the output.

We fixed it in three steps, each measured on one OTA at tt (exploration). The cascodes' gates moved
to vcasn, a divider tap above vref behind a 40 kHz filter, so the cascode can be narrow and M1 sits
about 0.3 V above Vdsat (A_i = 35): 264 nA/V at 10 kHz. The cascodes became 8/1.4 um, whose gain
took the figure to 190 nA/V. Cx from cp1o to vss, the output side of the mirror, draws the same
current from P1o that d1's capacitance draws from P1, because cp1o follows vdd through PC1o's gate
as d1 does through the diode. Its optimum is sharp (about a 2 dB step for each half micron of
side), so it was tuned on the extracted OTAs at tt, slow, fast and ss hot together: 12.5 um square
on the 25-finger base. Whatever vcasn carries reaches M1 and M2 alike and cancels at the output,
because both sit at one Vds. Making M1 twice as long instead halved the 10 kHz figure again but
raised the input Vgs so that the tails at ss hot lost 116 mV; that was dropped.

**The cascode bias grew with the current.** The landed vcasp came from a diode about seven times
weaker than a PC finger, so the mirror's margin grew with the overdrive: at ss hot, code 13 P1o
kept about 200 mV while PC1o was 8 mV short of its swing. vcasp is now a fixed 0.15 V (1.3 uA of
I_REF through 111 kOhm) under the gate line of a four-finger copy of P1 fed by four tail fingers.
A PC finger then holds the mirror device at its Vdsat, less the difference between the cascode's
overdrive and the mirror's Vov - Vdsat (about 80 mV), plus that 0.15 V and a tenth of RP's drop,
which the copy's RP carries 1.1 times over. Tied straight to the copy's gate line, the margin was
-70 to -98 mV. The fixed drop was later raised to 0.17 V (below).

**The replica's mirror.** With the replica's mirror at the OTA finger, its input offset was
5.4 mV one sigma (2.7% of V_R), against 3.2 mV for the landed replica, whose mirrors were three
times wider and longer. With P1 and P1o at 3 times the finger and RP at half the OTAs' value per
finger current (its heavier side carries both mirror devices under V_R's 25% split) it is
4.2 mV, 2.1% of V_R, and the replica's mirror keeps 67 to 153 mV (exploration, 20 seeds and the
headroom bench).

**Q fell with the lag.** The first drawing of the new OTAs lagged 0.3 to 0.45 degrees at 1 MHz,
a third of the landed ones, so the gyrator no longer raised Q by 11%. With 25:7 fingers and Rc shorted, Q read 3.61 to
3.68 on the schematic and the slowest dice at 85 C fell to 83.95 dBohm (exploration). The gyrator
OTA has 26 fingers, R_REF is 4% longer so that the codes stay where they were, and Rc is 59 Ohm
(45 by 10 um, the length kept at 10 um for the reason given in the note on Rc above). Q reads 3.76
to 3.89 at the three corners. The drawn OTAs lag 0.5 to 0.7 degrees at 1 MHz in their own sign-off
runs.

**Room.** With vref at 19/28 the smallest margin over a period of the tone was 28 mV at ss hot
(P1 and P1o) and 18 mV at fast, and the at-rest margins at the trimmed codes of the sign-off
corners 66 mV or more (``signoff run`` on 313fc4c). With vcasn one divider unit higher HD3 at slow
gained 0.2 dB and the supply transfer at ss hot 0.2 dB, which was not worth the cascodes' room.

**HD3.** Each OTA alone is about 1 dB less linear than the symmetrical cell at tt (-50.3 against
-51.1 dBc at 185 mV, ``make ota``). At ff, bcs, 3.6 V, -40 C each OTA reads -40 to -41 dBc whether
the cascodes sit on vcasn, on the inputs or are left out (exploration), so the fixed cascode does
not set it. The filter reads -50.7 dBc there against -50, and -59.0 dBc at slow, under the stretch
row's -60, which stays listed.

Every figure in the table below is from ``signoff run signoff/bandpass.toml`` on the circuits of
313fc4c, with the OTAs and the capacitor array extracted. The review below changed the cell
again, and its note gives the figures of the cell as it stands:

=====================================================  ==============  ==============  ==============  ==============
Row                                                    tt              slow            fast            ss, wcs, 3.0 V, 85 C
=====================================================  ==============  ==============  ==============  ==============
Smallest Vds - Vdsat over the tone (mV)                36.7            55.9            18.2            27.8
Smallest Vds - Vdsat at rest, trimmed code (mV)        82              95              66              77
The same at code 15 (mV)                                               98              65              79
HD3 (dBc)                                              -61.5           -59.0           -61.4           -69.2
Supply transfer at 1 MHz (dB)                          -52.0           -46.2           -59.5           -45.6
Input noise at 1 MHz (pA/rtHz)                         7.42            6.76            7.84            9.01
Power (mW)                                             1.56
=====================================================  ==============  ==============  ==============  ==============

At ff, bcs, 3.0 V, 85 C, code 15 the tails keep 37 mV at rest (the replica's) and 47 mV (the
OTAs'), under the row's 50 mV. That row was -1065 mV with the landed cell; it stays listed.

Review of the built second cut
------------------------------

A fresh reviewer, with the specification and these notes only, ran the project's benches on its
own corner headers and mismatch seeds (its findings and coverage are in the design review). Two of
its cases failed rows:

* HD3 at ff with bcs passives, 3.6 V, -40 C depends on where a die trims: a die whose f0 lands
  above the 1 MHz tone reads up to 1 dB more. Of ten dice one read -49.99 dBc, and with typical
  rppd and bcs MIM two read -49.88 and -49.71 dBc, against -50. The CI row had run the nominal die
  only (-50.66 dBc).
* At ss with bcs rppd and wcs MIM, 3.0 V, 85 C the vcasp drop, 1.3 uA of I_REF through rppd, is
  at its smallest while the branch current, set by the Gm that the MIM corner asks for, is at its
  largest. P1 and P1o kept 44 to 50 mV at rest and -0.7 mV over the tone in two of five dice.

The input overdrive is the one lever on HD3 under the lock (the first note of this file), and it
costs input Vgs, which the code-15 rows feel first. The input devices went from 2.7 to 2.85 um
(the triode devices to 1.42 um, K kept), which lifts the overdrive 5.5%. To pay for the Vgs the
tails went to 26.9 um a finger and vref to 20/29 of vdd (a 29th divider unit, which puts vcasn at
24/29 and the clamp and precharge gates at 25/29). Xrc went from 215 to 250 um, so vcasp sits
0.17 V under its P1 copy.

Results of ``signoff run signoff/bandpass.toml`` and ``make crossings`` (the split passive corners)
on the circuits of f875381, extracted. The reviewer's figures are of its worst die; ours of the
nominal die at a split corner and of the CI row's ten dice at ff, bcs, 3.6 V, -40 C:

=====================================================  ==================  ==================
Row                                                    Before (313fc4c)    After (f875381)
=====================================================  ==================  ==================
HD3 at ff, bcs, 3.6 V, -40 C, nominal die (dBc)        -50.66              -51.56
The same, ten dice (dBc)                               -49.99 (reviewer)   -50.54 at worst
The same, typical rppd with bcs MIM (dBc)              -49.71 (reviewer)   -51.05 (nominal)
Smallest Vds - Vdsat over the tone, ss hot (mV)        27.8                27.9
The same at ss, bcs rppd, wcs MIM, 3.0 V, 85 C (mV)    3.5 (reviewer)      19.4
At rest, code 15, ss hot (mV)                          79                  61
At rest, code 15, ff, bcs, 3.0 V, 85 C (mV)            37                  0.3
Supply power at tt (mW)                                1.56                1.64
=====================================================  ==================  ==================

The last headroom row is the price of the HD3 margin. Code 15 at ff with bcs passives is a code
that only a die far from nominal picks there, while every die meets the specification's HD3. The
row stays listed with 37 mV as its best figure; with the attempts on the landed cell it has had
seven.

``make crossings`` on f875381 adds two misses, both at code 15 at the split corner ss with bcs rppd
and wcs MIM, 3.0 V, 85 C, where the trim picks codes 6 and 7. At rest PC1o is 743 mV short there,
the current of code 15 being far more than the mirror's stack holds at 3.0 V. After a 10 us supply
ramp at 0 uA vtail still reads 1.73 V against its locked 1.08 V at 150 us, and comes within 1% of
it at about 500 us in a 700 us run of the same deck (exploration); the lock recovers and does not
latch. Both stand in signoff/pending.

**The triode length off Magic's grid.** The first try at 1.425 um for M3 and M4 passed signoff's
LVS, but ``make extracted`` stopped with "XM3: no layout device fits": Magic's device generator
draws lengths on a 10 nm grid and drew 1.42 um, which our finger merge matches exactly against the
schematic. The schematics and the layout script now both say 1.42 um.

The lock relaxed when the reference came late
---------------------------------------------

With the iref sink switched on 50 us after the supply, instead of rising with it, the lock never
settled at tt (codes 0 and 7) or at slow (every code), at 0 and at 5 uA. vtail swung 0.37 to
0.78 V around its locked 0.616 V at tt with a period of about 9 us, vcasp 0.9 to 2.5 V and
x - vref -655 to +604 mV, so every OTA's Gm was swept at about 110 kHz. The fast corner settled in
24 us (``signoff sim signoff/bandpass.toml late_reference`` on 9042c53, which prints the record
length, 151 us, where a node never settles). The same cycle followed a 10 us dip of vdd to 2.0 V
and a release of vtail, x or vcasp from a rail, at tt and at slow (exploration). The start-up bench
had not seen it, because its sink rises with the supply, so the reference is never absent while
vdd is up. Its 10 MOhm from iref to vss does not prevent the cycle: with the sink 50 us late and
the resistor kept, tt, code 7 relaxes the same way (exploration).

Without the reference the lock rests far from its point. vtail, tied to x through the loop
capacitor, rises with x during the ramp and stays near 1.09 V with the error amplifier off, and
the vcasp branch then holds vcasp at 0.05 V. When the reference arrives, x is driven past the followers'
range, the error pair switches fully and vtail slews. vcasp follows vtail through Xta, Xda and Xrc,
inverted and about 0.8 us late, so the replica is starved while vtail rises through its locked
value and overloaded while it falls through it. Each swing of x flips the amplifier again, and the
lock relaxes between the two. The static transfer from vtail to the replica's output current, with
vcasp following, is monotonic (a DC sweep with vtail and x forced, exploration), so the cycle lives
in the dynamics alone.

Rz sets the lock's proportional term. With a light x, the current through Rz is the replica's
error current, so x sits Rz times that current away from the loop capacitor's voltage, and the
amplifier turns as soon as the replica's current crosses its target rather than when the integral
does. Scratch runs with the reference 50 us late, at tt, code 7, 0 uA, and in the cases named
(exploration):

=========================================  ==============================================
Change                                     Result
=========================================  ==============================================
Rz halved to 16 kOhm                       relaxes, vtail 0.15 to 0.94 V
Xrc a quarter as long, its sink 4x         relaxes as before: vcasp's RC is not the lag
vcasp held at its locked 2.11 V            latches at vtail 2.38 V, x 0.8 V low
Rz 1.25x (41 kOhm)                         settles in 7 cases at tt and slow (late, dip,
                                           releases), the slow dip in 67 us
Rz 1.5x (49 kOhm)                          settles in the same 7 cases within 32 us
Rz 2x (65 kOhm)                            settles in 21 cases at the three corners
                                           within 32 us
Error amplifier tail 2x, pair degenerated  settles in 14 cases within 22 us, but the
                                           lock error grows to 4 to 8 mV
=========================================  ==============================================

The lock's small-signal crossover scales as Rz over vtail's capacitance: with Rz doubled alone it
moved to 0.75 to 2.7 MHz and the slow corner's margin fell to 72 degrees (loop bench). Two more
75 um MIM units on vtail, four in all, bring it back to 0.47 to 1.8 MHz with 78.5 to 93.9 degrees.
The degenerated amplifier also settled, but its larger current and lower gm raise the systematic
lock error toward the 10 mV row, so we kept the amplifier and changed Rz.

With Rz at 65 kOhm and four vtail units, 57 scratch cases all settle: the late reference at codes
0, the corner's code and 15 at tt, slow and fast, at 0 and 5 uA; at the corner's code with 9 and 11
uA at the three corners, and arriving 0, 5, 20 and 200 us after the ramp at tt and slow; at code 15
and one code near the corner's own at ss, wcs, 3.0 V, 85 C, ff, bcs, 3.0 V, 85 C, ff, bcs, 3.6 V,
-40 C, ss, bcs, 3.0 V, -40 C and ff, wcs, 3.0 V, 85 C; a 10 us dip to 2.0 V at the corner's code
and at code 15 at the three corners; and releases of vtail, x and vcasp from a rail at the three
corners. vtail settled within 39 us in every one of them. With the sink at its full current before
the supply ramps, vtail settled within 27 us of the ramp's end in six more cases at the three
corners. The late-reference bench is now a row of its own (``startup_late_reference``), and it
reads 11.5 to 39.1 us in the sign-off run on the circuits of 7c35c5a. At slow bp, which follows
vref, is the last to settle. The supply-ramp start-up is unchanged (90.8 us at slow, set by vref).
``make crossings`` on beeded0 runs the late-reference bench at the crossings as well. At the
trimmed codes it settles within 41 us everywhere (40.1 us at ss, wcs, 3.0 V, 85 C). At ss with bcs
rppd and wcs MIM, 3.0 V, 85 C, code 15, where the lock was already slow after a supply ramp, it
takes 193 us, and the supply-ramp start-up there 393 us (700 us runs of the two decks, against
about 500 us for the ramp before the change); both are listed.

The changed lock also moved the supply transfer at 1 MHz a little, by a path we did not trace:
-54.2 dB at tt (was -55.5), -51.0 dB at fast (was -54.2), and -42.97 dB at the worst crossing, ff
with typical rppd and bcs MIM at -40 C (was -43.14 dB at the ss split), all under the row's -40 dB.
At the corners f0 moved by at most 0.03%, Q by 0.2% and the gain by 0.02 dB, and the extremes of
the ten mismatch dice by up to 0.7%.
