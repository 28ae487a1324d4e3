Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported faults they could show. A second set of cases came later from
reading the plan and the specification, again without simulation. This table keeps each finding
with its failing case, severity, fix and the test or run that covers it. "CI" means the bench runs in
``signoff run signoff/bandpass.toml`` at tt, slow and fast.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The error amplifier sensed the replica's high-impedance output while the dominant pole sat on
       vtail, so the lock had two slow nodes. Either start-up took 170 to 500 us or the phase margin
       fell short of 60 degrees.
     - serious
     - The replica output is a virtual ground of the error amplifier, with the loop capacitor from
       vtail back to it (a Miller integrator), so the lock has one slow pole.
     - loop bench (phase margin at codes 0, 7 and 15) and startup bench (settle time at the same
       codes), CI
   * - R2
     - An output on an input device's drain left no output window at the fast corner.
     - serious at fast
     - Symmetrical OTA: both input drains on diode loads, cascoded 1:1 mirrors to the output branch.
     - headroom bench (smallest Vds - Vdsat with the device's name, project row ``headroom``), CI;
       distortion bench at fast, CI. The plan's code-15 cases are project rows (see A2 below).
   * - R3
     - HD3 is worst cold with bcs capacitors (estimated -47.9 dBc with magnitudes, -53 dBc as vectors).
     - serious until measured
     - HD3 budgeted at that crossing; g2 and g3 are one cell at one bias so their third-order terms
       partly cancel at bp.
     - distortion bench, CI; OTA-alone bench (``make ota``) for each OTA's HD3 at its own swing;
       ``make crossings`` gave -53.3 dBc at ss with bcs passives, 3.0 V and -40 C.
   * - R4
     - Headroom was checked only at the cold end, while overdrives double from -40 C to 85 C under the
       lock.
     - serious
     - Headroom is to be checked at code 15 for ss with wcs at 3.0 V at both temperature ends and ff
       at 85 C at 3.0 and 3.6 V.
     - headroom bench at the three CI corners, and the project rows ``headroom_ss_hot`` and the
       three code-15 rows in CI, all four missed (see A2 below) and listed in signoff/pending.
   * - R5
     - Gain and function had no budget; at slow with +4% of f0 error the transimpedance at 1 MHz is
       83.82 dBohm, under the function row.
     - serious
     - The function bench reads the gain at the centre frequency found by its own AC run. Q is
       centred by the finger ratio of g1 against g2 and g3.
     - function and response benches, CI
   * - R6
     - With V_R = 50 mV the replica offset used up the trim range.
     - serious
     - V_R = 100 mV, the replica sized for at most 3 mV of offset (one sigma), the offset counted in
       the trim range.
     - response mismatch rows (10 samples at tt), CI; ten samples at slow and at fast through
       ``make crossings`` (slow 982.1 to 1018.6 kHz, all met; at fast one sample runs out of codes
       at 1054 kHz). The replica offset is 5.7 mV one sigma (``make offset``), over the 3 mV aimed
       at, and both are listed in signoff/pending (see A3 below).
   * - R7
     - Undegenerated mirrors put the noise at 10.4 to 10.6 pA/rtHz.
     - serious
     - PMOS loads and the NMOS turnaround are degenerated with rppd (gm R about 2).
     - noise bench, which prints its largest device contributions, CI; ``tests/test_kit.py`` checks
       that rppd makes thermal noise in .noise (within 5% of 4kTR)
   * - R8
     - The per-OTA HD3 line did not fit the current budget (-50.7 and -49.0 dBc, not -54).
     - minor
     - Budget restated as -49 dBc an OTA with the vector weight 0.27.
     - distortion bench, CI; OTA-alone bench (``make ota``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A slow supply ramp can leave the lock latched with vtail at vdd, and a start-up bench that
       times settling to its own final value passes it.
     - serious
     - A clamp holds vtail below the level where the tails leave saturation, and the startup bench
       ramps in 10 us and in 1 ms and fails unless vtail and bp end at the operating point of the
       locked circuit.
     - startup bench, CI, and at the crossings through ``make crossings``. Fixed.
   * - 2
     - f0 and Q are specified after extraction, but the response bench simulates schematics.
     - serious
     - The drawn ota_gyrator, ota_resistor and cap_array are extracted (capacitance) and every
       filter bench, the trim search included, simulates them, with bias_trim as schematic.
     - every bench of ``signoff run signoff/bandpass.toml``, CI; each drawn cell also has its own
       configuration (DRC, LVS, one row). Fixed.
   * - 3
     - HD3 may be worst at ff with bcs passives at -40 C, a corner CI never runs.
     - serious until measured
     - The case held: -46.5 dBc there. The OTAs now run 1.35 times the current at the same Gm
       (longer input devices), which gives -50.9 dBc.
     - project row ``hd3_fast_cold`` (fast corner at -40 C), CI. Fixed.

Repairs of the first cut
------------------------

Cases found in the first cut's results, with the repair and the test that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Response, function and startup ran at 5 uA only. At 0 uA the operating point fell to the
       transient-op fallback, and an AC run around it read 1518 kHz at tt.
     - serious
     - Every bench that reads a filter figure runs at 0 and 5 uA, each run seeded from the 5 uA
       point and solving its own; no cause in the circuit was found.
     - response, function, noise and startup benches, CI (every value printed under the row);
       ``tests/test_benches.py`` expects the fallback to be refused unseeded. Fixed.
   * - A2
     - Headroom at ss, wcs, 3.0 V, 85 C was -207 mV, and the plan's four code-15 cases were not run.
     - serious
     - The vcasn branch now has its own plain PMOS mirror, which took the cascode-bias copy out of
       triode (ss hot -131 mV, fast code 15 -62 mV). Further attempts (vref up, shorter tails,
       shorter input devices, wider cascodes, less NMOS degeneration) found no room without losing
       HD3 cold at ff or noise; the input overdrive under the lock is about 1 V hot on the slow
       process.
     - project rows ``headroom_ss_hot``, ``headroom_code15``, ``headroom_code15_ss_hot`` and
       ``headroom_code15_ff_low``, CI. After the range closure ``headroom_code15`` is met at slow;
       the four cases with a closed window stay missed and stand in signoff/pending with their
       attempts in the design notes.
   * - A3
     - The replica's offset was 5.7 mV one sigma against 3 mV, and the mismatch rows did not print
       each sample's code.
     - serious
     - Three attempts (V_R = 200 mV, the same with new cascode-bias sizes, a 25-finger replica);
       the best reached 2.86% of V_R but broke the headroom row. The design keeps V_R = 100 mV.
     - ``make offset``; the response bench prints each sample's code beside its f0, Q and gain.
       Fixed in the range closure: a 10-finger replica with larger mirrors at V_R = 200 mV, 1.6% of
       V_R (case 14).

Third review: the changed plan
------------------------------

The changed plan (mixed R_REF, the phase-lead resistor Rc in series with C2, dark operation) went
to one reviewer who had no part in it and read only the specification and that plan. The findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4
     - Rc balances only the lag the extraction adds. The schematic, which holds Rc for LVS, reads
       Q of 3.35 and 83.7 dBohm at slow, under the gain row, and a model without the lag would
       read lower still.
     - serious
     - Not fixed in the circuit: the signed figures come from the extracted view, which meets
       every row. The schematic-only figures are printed as such in the design notes. The model
       carries each extracted OTA's excess phase as the pole fp (42 to 51 MHz), and its Q lands
       1.0 to 1.5% under the transistors'.
     - ``signoff sim signoff/bandpass.toml response --schematic`` (figures in the design notes);
       the model bench and its model_f0 row (CI)
   * - 5
     - The plan says the code is chosen once per process corner, which would leave a 1 sigma
       replica offset at 946 or 1060 kHz.
     - serious against the plan's wording
     - No change: every mismatch sample and every crossing runs its own 16-code search at 27 C and
       3.3 V, so the trim is per die, as the README says.
     - response mismatch rows at tt (CI), at slow and fast (``make crossings``), each sample's code
       printed
   * - 6
     - The trim range covers about 2.55 sigma of replica offset at fast and 2.8 at slow.
     - minor
     - None beyond the offset item. Code 15 at the slow process is a headroom row.
     - ten mismatch samples at slow and fast through ``make crossings``; ``headroom_code15``
   * - 7
     - The crossings' trim codes were not stated.
     - minor
     - Each crossing searches its own code with its own transistor and passive corner at 27 C and
       3.3 V.
     - ``make crossings`` prints each code
   * - 8
     - rhigh's mismatch (5% in the plan) and the resistor coefficient (-60 ppm/K) were misstated.
       The kit gives 1.17% one sigma for the 8 by 2.3 um element, and R_REF moved +0.6% to -40 C
       and -0.1% to 85 C, not linearly. The review also estimated that the mix holds Gm 1.1%
       higher at 85 C.
     - minor
     - The mix was removed: the higher Gm at the fast corner took the lock at code 15 out of
       regulation (design notes). In the range closure, with the vtail clamp gone, 15% of R_REF is
       rhigh again (case 19).
     - loop bench at codes 0, 7 and 15, CI
   * - 9
     - The plan's current figures (340 uA an OTA) leave almost nothing for bias_trim under 3.0 mW.
     - minor
     - The power row is measured from a transient, not from the plan's figures: 2.83 mW at tt.
     - power bench, CI

Looked for and not shown: Rc's noise (about 0.3 pA/rtHz at bp), Rc at high frequency (the net
conductance on bp stays positive up to about 37 MHz), Rc at the crossings, the trim step at fast
against the gain margin, R_REF's coefficient across the resistor corners, rhigh's voltage
coefficient and flicker noise, the reference current's tolerance, the bias loop (R_REF and Rc lie
outside it), and a second operating point at 0 uA.

Review of the model
-------------------

One reviewer who had no part in the model read the specification, the model, its fit, the model
bench, the HD3 sweep, their tests, the model fault and the records, and worked by hand calculation
on the existing run outputs and by test runs on altered copies of the model. The findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The dynamic range integrated the model's noise over 10 kHz to 100 MHz, but below about
       300 kHz the model's input noise is 2 to 3 times under the transistors', because the model
       has no vref noise. With the transistors' spectrum the integral would read about 1 dB lower.
     - serious for the claim (the row is a stretch row)
     - The row takes the specification's figure (spot noise at 1 MHz over 411 kHz), and the
       whole-band integral is printed beside it. vref got a model fitted from bias_trim alone
       (impedance and shaped noise), after which the model's spectrum follows the transistors'
       within 16% at tt (design notes).
     - model bench (CI), ``model.dynamic_range_db`` and ``model.dynamic_range_integrated_db``;
       the reference round trip in tests/test_model.py
   * - 11
     - The figure did not follow the specification's words for the noise bandwidth.
     - minor
     - As in 10.
     - model bench (CI)
   * - 12
     - The round-trip test passed with go, cinn or cout doubled, and the bench's own reading code
       had no known-answer test.
     - minor
     - The fit's reading code is split from its runs and tested on a compiled model with known
       parameters in the g1, g2 and g3 roles. The cause was pytest's default absolute tolerance,
       also fixed in the extraction tests (design notes).
     - tests/test_model.py, tests/test_extracted.py
   * - 13
     - No row showed that the model fault moves a figure of the model.
     - minor
     - A project row bounds the fitted output conductance at 0.5% of gm
       (``model_output_conductance``), and the same patch is a second fault entry aimed at it.
     - the two vcasn_diode_width fault entries (CI)

Looked for and not shown: sign and unit errors in the model and the fit, gm counted twice at 5 uA
(0.06%), go read at 1 kHz rather than 1 MHz (under 0.03% of Q), the input referral of the noise,
silent fallbacks of the model bench, and the model figures quoted in the README and the datasheet.
The 0.5% offset of the model's f0 was not traced.

Review of the range closure
---------------------------

The bias arrangement for the range closure (vref at 17/28 of vdd behind a filter, followers in front
of the error amplifier, re-ratioed cascode biases, a larger replica at a larger V_R, no vtail clamp)
went, as a written plan, to one reviewer who had no part in it and read only the specification and
that plan. It worked cases by hand and with small decks of its own on kit devices, not on the
project's circuits. Some of its findings changed the arrangement before it was built, and the
built arrangement differs from the reviewed plan where the notes on the range closure in the design
notes say so (V_R, the filter, the followers' bias, the replica's degeneration, rhigh in R_REF). No
second review of those changes was run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The plan scaled the whole 6.3% fixed-code spread with the replica offset. If the part not due
       to the replica were sqrt(6.3^2 - 5.7^2) = 2.7%, the spread would stay near 3.5%.
     - serious
     - Measured instead: with the replica's own mismatch switched off the spread is 0.74% over 30
       dice (exploration), so the replica dominates. V_R went to 200 mV for 1.6% of offset.
     - ``make sweep-fixed-code`` (30 dice at code 7, its record); ``make offset``
   * - 15
     - The reviewed vref ladder (28 units of 1 by 50 um are 362 kOhm, not 244) settles to 10 mV in
       91 to 108 us after a 10 us ramp.
     - serious for the start-up row
     - Three filter sections of about 2.5 to 9 us each and two precharge devices from 22/28 of vdd.
     - startup bench at codes 0, 7 and 15, 0 and 5 uA, two ramps, CI (92 us at slow)
   * - 16
     - The two followers alone give 8.6 mV of x - vref one sigma, so a lock-error row judged on
       mismatch dice would fail about one die in four.
     - serious for that row as written
     - The followers are 6 by 4 um (two fingers) on their own sinks, about twelve times the area;
       the lock error row is judged on the CI corners and printed for every die that runs the
       headroom bench.
     - project rows ``lock_error``, ``lock_error_ss_hot``, ``lock_error_ff_low``, CI
   * - 17
     - Power at tt sits within one trim step of 3.0 mW, and the OTA current grows with the square of
       d, so a die trimmed one code high draws about 0.22 mW more.
     - minor
     - R_REF is tuned so that the typical die trims to code 7 at 986 kHz, 1.4% under the target,
       which leaves 2.89 mW.
     - power bench at tt, CI
   * - 18
     - The supply budget left out direct coupling into the OTA outputs, about -48.7 dB by the
       reviewer's estimate.
     - note (no failure shown)
     - Measured: with every bias line ideal the OTAs alone give -42.2 dB at tt. The vref capacitor
       was doubled to keep vref's share small. The row is met with 0.6 dB to spare at fast.
     - supply bench and row ``supply_rejection`` at tt, slow and fast, CI, and at the crossings
   * - 19
     - Linear trim steps are 5.1 to 5.7% at the low codes where the fast corner trims, which with
       the temperature drift of f0 uses about 4% of the 5% window.
     - note
     - The drift was then measured, grew with the replica change and is now cancelled by rhigh in
       R_REF (+0.4% at -40 C, +0.1% at 85 C at tt).
     - project rows ``f0_mismatch_fast_cold`` and ``f0_mismatch_slow_hot`` (ten dice each), CI;
       ``make sweep-temperature``
   * - 20
     - The followers' outputs span 0.14 to 0.98 V over the corners, wider than the plan's 0.3 to
       0.6 V.
     - note
     - The followers now run at a fixed current from the reference mirror, which keeps them in
       range when vtail is far off; the pair's tail keeps its room at 3.0 V.
     - headroom bench (smallest Vds - Vdsat over bias_trim's devices too), CI

The reviewer also checked, and found sound: vref noise (about 14 nV/rtHz at 100 kHz and 1.8 at
1 MHz on its rebuilt ladder), vref's supply transfer, the filter factor of 6.15 from vref to bp, the
plan's arithmetic for R_REF, RP and the 6.28 uA per volt that the iref pin's 1 pF draws, the
replica's offset split and the trim range at a 3.5% spread. It did not check the lock's phase
margin, start-up or convergence, which the loop, startup and every other bench cover.

Findings of the plan's review of the range closure and the variants
-------------------------------------------------------------------

The plan's own review (findings V1 to V5) is answered as follows. V1, V3 and V4 concern the
band-stop and inverse band-pass variants, which are not built yet and stand in signoff/pending as
``bandstop`` and ``inverse_bandpass``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Finding
     - Covered by
   * - V1
     - The gyrator is not linear enough for 10 uA at a notch or at the inverse band-pass's f0.
     - not built; the variants' rows will take 3 uA there
   * - V2
     - The variants' noise rows fail by budget unless vref is under 50 nV/rtHz at 100 kHz.
     - project rows ``vref_noise_100k`` and ``vref_noise_1m`` on the band-pass's noise bench, CI
       (14 to 22 nV/rtHz at 100 kHz); the variants' own noise benches are not built
   * - V3
     - The inverse band-pass's output carried the load.
     - not built
   * - V4
     - The planned DC servo could not settle in 100 us.
     - not built
   * - V5
     - A vref replica fed from iref does not follow the lock.
     - No vref replica was built: vref is a fixed fraction of vdd, because a vref that follows
       the OTA current ran away where the window is closed (design notes). The headroom rows
       (code 15 on both processes, ss at 85 C), the lock-error rows and the mismatch dice at the
       ends of the temperature range cover it, CI

Findings of the plan's review of the OTA's second cut
------------------------------------------------------

The plan's review of its section on the second cut (findings O1 to O4) is answered as follows.
The second cut returns to an output on an input device's drain, the case of R2 above; the swing
rows below cover it, and the design notes give the window at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Finding
     - Covered by
   * - O1
     - In the simple mirrored output M1's drain follows vdd, about -37 dB of supply transfer at
       L = 2 um without a cascode.
     - Both input devices have NMOS cascodes, with their gates on the filtered line vcasn rather
       than on M1's source: the source-referenced form needed a cascode so wide that the
       capacitance on the mirror's gate line set the transfer at -27 dB (design notes). Cx
       neutralises what that capacitance still draws. Rows ``supply_rejection`` (CI, -46.5 to
       -59.5 dB) and ``supply_rejection_ss_hot`` (CI, -44.2 dB); ``make crossings``; f0 against
       supply in ``make sweep-supply``
   * - O2
     - The input trough costs at least half the swing, which the plan's budget had left out.
     - The budget in the design notes counts the trough and lp's offset. The distortion bench prints
       the smallest Vds - Vdsat of every saturated device over one period of the 10 uA tone: rows
       ``swing_headroom`` (CI, 34.9 mV or more) and ``swing_headroom_ss_hot`` (CI, 29.0 mV), and at
       every crossing in ``make crossings``
   * - O3
     - A symmetrical dual-output g1 in the inverse band-pass would keep the turnaround branch.
     - not built; the inverse band-pass stands in signoff/pending
   * - O4
     - The headroom target was taken at 5 uA only, while lp's trough is 24 mV deeper at 0 uA.
     - The swing rows take both photocurrents, CI

Review of the built second cut
------------------------------

Once the cell worked, one reviewer who had no part in it read the specification and the design
notes of the built cell, and ran the project's own benches on copies of the netlists with corner
headers and mismatch seeds of its own (no run of ours). The table keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - HD3 at ff, bcs, 3.6 V, -40 C, 5 uA in mismatch dice: -49.99 dBc in one of ten, and -49.88 and
       -49.71 dBc with typical rppd and bcs MIM, against -50. A die trimmed above the tone reads up
       to 1 dB more than the nominal one, which the row had run alone.
     - serious
     - Input devices 2.85 um long (was 2.7), 5.5% more overdrive; tails wider and vref at 20/29 of
       vdd to pay for the Vgs (design notes, review of the built second cut).
     - new row ``hd3_fast_cold_mismatch`` (ten dice), CI; ``make crossings`` at ff with typical
       rppd and bcs MIM, -40 C
   * - 22
     - P1 and P1o at ss with bcs rppd and wcs MIM, 3.0 V, 85 C, trimmed code 6 to 7: 44 to 50 mV at
       rest and -0.7 mV over the tone in two of five dice. vcasp's drop follows rppd and the branch
       current the MIM corner.
     - serious for the project's rows
     - vcasp sits 0.17 V under its P1 copy (was 0.15 V).
     - ``make crossings`` at ss with bcs rppd and wcs MIM, 3.0 V, 85 C (swing, at-rest headroom,
       HD3, supply rejection)
   * - 23
     - The notes claimed the mirror margins "at every corner and code"; at code 15 they fall far
       below 50 mV at several split corners.
     - minor
     - The claim is restated for the trimmed codes and the corners run. The code-15 at-rest rows
       stay as rows, listed where missed.
     - rows ``headroom_code15*``, CI
   * - 24
     - The loop capacitor units of bias_trim were 75 by 80 um, over the kit's 5625 um2 for one MIM
       plate (MIM.g), which DRC would flag once the block is drawn.
     - minor
     - Six 75 um units and one 75 by 30 um, the same 54 pF.
     - schematic device record (``tests/test_schematics.py``); not checked by DRC, since bias_trim
       is not drawn
   * - 25
     - The move of the clamp and precharge gates to a higher divider tap was not written down, the
       drawn OTAs' lag was quoted from an earlier drawing, the pending list still held a mismatch
       row of the landed cell, and the README held a placeholder.
     - minor
     - Written down (design notes); lag, pending list and README mended.
     - reading

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - iref switched on 50 us after vdd: the Gm lock relaxes at about 110 kHz at tt and slow and
       never settles.
     - serious
     - Rz 65 kOhm, four vtail capacitor units.
     - row ``startup_late_reference``, CI
