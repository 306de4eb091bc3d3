Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan (R1 to R12). A second set of cases came later from a reading of the plan and
specification (C1 to C4). The first cut's measurements led to a revised plan, reviewed the same way
(R13 to R22). Design work turned up further faults (D1 onwards), which are added with the same columns. Each row names
the bench or test that covers the finding and whether that has been run. A run named "schematic, tt"
was made with ``signoff sim signoff/rappel.toml BENCH --corner tt``. "First whole run" is the full
``signoff run signoff/rappel.toml`` on the first cut (schematic); "whole run" is the same command on
commit 4cc89df, with the CSA core extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - R1
     - Every corner, sensitivity. The nfet_01v8 C-V (capmod 2, noff 3.4, voffcv -0.173 V) turns on
       0.17 V below threshold at about 0.12 V per e-fold; a rest 0.2 V below threshold leaves the
       capacitor about 45 % inverted and the gain near 0.4 mV/fC.
     - high
     - Rest placed where the inverted part is about 15 % of Cf0 (from the measured C-V), Cf0 near
       0.2 pF from the overlaps (65 fF) and a parallel MIM, 10 pF of gate oxide.
     - ``cap_cv`` (schematic, all three corners, run); ``sens`` (schematic, tt, run)
   * - R2
     - Every corner, sensitivity. With the capacitor's body on the output, 1 to 3 pF of
       gate-to-body charge sits in the feedback.
     - high
     - Body on vss. The gate-to-body charge (1.6 pF at rest) loads the input and is in the noise run.
     - ``cap_cv`` reports it; ``enc`` (schematic, tt, run)
   * - R3
     - slow_cold and fast_hot, monotonic. The input device's source-gate voltage moves with corner,
       so 2 pC drives the output below its floor at slow_cold or the reset has no room at fast_hot.
     - high
     - pfet_01v8 cannot be used at all (D1). pfet_01v8_lvt input; the two-stage core of the revised
       plan (R13) swings its output from 0.15 V to vdd - 0.12 V, and the reference places the rest by
       corner (D15). The window closes with at least 59 mV at every corner at 0 and 50 nA.
     - ``op`` window row and ``mono`` (whole run: window 59 to 106 mV, slope 0.101 to 0.123 mV/fC)
   * - R4
     - fast_hot, 50 nA. The Krummenacher pair's source lands near vdd and its tail leaves
       saturation.
     - high
     - The rebuilt Krummenacher has an nmos pair whose inputs sit at ``csa_out`` and vref, and m1's
       current returns through a 1:1 pfet mirror that needs 0.12 V under vdd; it keeps 159 mV at
       fast_hot. m1 itself keeps -3 to 127 mV over its weak-inversion allowance.
     - ``op`` window row (whole run); ``sensitivity_capacity`` at 75 nA (whole run: 4.86 to 6.23 mV/fC)
   * - R5
     - 70 C, ENC. Krummenacher shot noise, folding sink, shaper resistor and the kit's extra channel
       noise add up to about 360 e-.
     - high
     - Tail 3 nA with N = 25, CR capacitor 5 pF, per-device ``.noise`` parts printed by ``enc``.
       The kit carries flicker noise (D2), and the bias mirrors and the shaper each added several
       hundred e- (D3, D9).
     - ``enc`` at 0 and 70 C (first whole run: 939 to 1,131 e-; whole run: 254 to 303 e-, met)
   * - R6
     - Every corner, wake-up. Power-down empties the slow node, and the reset lands away from the
       loop's rest.
     - high
     - Hold switches on C_K and on m3's source; a proportional boost OTA moves csa_out to vref.
       From a held C_K the channel wakes at tt; from an empty C_K it does not (D5).
     - ``wakeup`` from a held C_K at 0, 1 and 50 nA (first whole run: 18.15 us at slow_cold and fast_hot at 1 nA; other points unmet, D11)
   * - R7
     - fast_hot, power-down. A free-running 10 MHz clock into 13 flops draws about 3.7 uA.
     - high
     - The sequencer gates its own clock and clears asynchronously; the power-down and wake-up
       benches run its synthesized netlist of kit cells at transistor level.
     - ``powerdown`` (whole run, fast_hot: 0.41 uA); Icarus reset test (``seq``, run)
   * - R8
     - fast_hot, recovery after 2 pC at 50 nA. The slow node winds up during the hit, the output
       overshoots and unwinds through m4 alone.
     - high
     - N x I_K is 1.45 times the 50 nA point, which bounds the wind-up but not the overshoot (650 to
       780 us at tt). A second pair sinks up to 30 nA from the input once csa_out falls 0.35 V below
       its rest, so the charge leaves in tens of us and the slow node hardly winds up.
     - ``recovery`` (first whole run: 303 to 412 us; whole run: 62 to 82 us)
   * - R9
     - slow_cold, peaking. res_xhigh_po spreads too far for the peaking window.
     - medium
     - res_high_po throughout the shaper.
     - ``pulse`` (whole run: 0.91 to 1.22 us)
   * - R10
     - slow_cold, monotonic. A five-transistor OTA tops out near 0.9 V; a middle stage swinging down
       from 0.3 V clips.
     - medium
     - Each shaper stage has its own baseline; the OTAs swing from 0.15 V to vdd - 0.15 V.
     - ``mono`` (whole run: 0.101 to 0.123 mV/fC)
   * - R11
     - 0 and 70 C points of every row. A bench diode with default EG and XTI carries 324 times
       the leakage at 70 C.
     - high
     - The detector diode has EG = 0 and XTI = 0 and a separate 10 pF capacitor; every bench prints
       ``idet_na``.
     - every channel bench prints ``idet_na`` (run)
   * - R12
     - CI time. The mismatch row costs minutes of CPU.
     - low
     - The logic-bearing benches dominate instead (D7); CI runs with all cores.
     - CI log: the first whole sign-off run took 33 minutes on 8 cores; the whole run on commit 4cc89df took 10.5 minutes, with the logic co-simulated in the wake-up and power benches
   * - R13
     - Every corner, CSA sign. A class-A stage after the folded cascode makes the amplifier
       non-inverting, so the feedback closes positive; the hot rest sits 16 to 37 mV under the ceiling,
       and in reset the feedback factor is about 1.
     - high
     - The folded branch returns through a 1:1 degenerated lvt mirror into ``o2``, which drives an nfet
       output stage, so ``in`` to ``csa_out`` inverts. The pull-up is wide (0.12 V of saturation); the
       hot rest keeps 63 mV. Reset is compensated apart (R20).
     - ``op`` window margins and ``csa_loop`` from rest to 2 pC and in reset (whole run: 54 to 70 deg);
       ``core_loop`` (extracted core alone: 57 to 83 deg)
   * - R14
     - 50 nA, reset loop. With a fixed tail the C_K a 45 deg margin needs grows to about 90 pF.
     - high
     - Tail that follows m4 (0.5 nA at 0 nA, 2.6 nA at 50 nA), N = 40, C_K about 75 pF in an n-well
       on vss. The loop keeps 53.7 deg or more at every corner and leakage, acquiring and in boost,
       once the boost OTA's mirror pole was moved out (D21).
     - ``reset_loop`` at 0, 1 and 50 nA and in boost (CI's whole run on commit 71b9fe6: 53.7 to 59.9 deg)
   * - R15
     - 50 nA, recovery after 2 pC with a 0.5 nA tail. The slow node winds up and recovery takes 460 to
       550 us.
     - high
     - The tail of R14 and a discharge pair that sinks about 60 nA from the input once ``csa_out``
       falls 0.35 V under vref.
     - ``recovery`` at 0, 1 and 50 nA with reference and probe charges (whole run: 59 to 105 us; after
       10 pC, 166 to 365 us in CI's whole run on commit 8aa3e94)
   * - R16
     - Wake-up from an empty or drooped C_K. Charging 80 pF from nA takes tens of ms while ``ready``
       rises by count.
     - high
     - Partly. A 10 nA OTA into the input brings ``csa_out`` to vref during boost, so a held node
       wakes in 18.15 us; an empty node is not charged (D22), and a 1 s droop is expected to settle late
       at fast_hot (``doc/notes.rst``, hold).
     - ``wakeup`` from held and empty nodes at 0, 1 and 50 nA with the probe (whole run: held met at tt
       and fast_hot and at 1 nA everywhere; empty met at 0 nA only; listed)
   * - R17
     - C_K to vdd makes m3's current follow the supply, about 1.3 nA per mV at 50 nA.
     - high (silicon)
     - C_K is a pfet_01v8 in an n-well on vss, run in accumulation.
     - ``wakeup`` with 0.3 ohm in series with every bench supply (whole run)
   * - R18
     - A flat shaper baseline also comes from a railed CSA, so the recovery and wake-up rows would pass
       a dead channel.
     - high
     - The recovery and wake-up measurements fail the run unless a 10 fC probe converts within 5 % of a
       reference (before the hit, or an acquiring copy) and, in recovery, ``csa_out`` is back within
       20 mV of its rest. The wake-up check caught a railed channel at slow_cold and 50 nA (-98.6 %).
     - ``meas.recovery`` and ``meas.settle`` with their tests (run); ``recovery`` and ``wakeup`` (whole run)
   * - R19
     - Compression, CSA stability. The Miller zero falls below the compressed crossover.
     - high
     - Nulling resistor of 1.3 kohm, just above 1/gm of the output device at its weakest corner. A
       triode nfet was tried first and lost its drive at slow_cold (D16).
     - ``csa_loop`` at feedback points from rest to beyond 2 pC (whole run)
   * - R20
     - Reset, CSA stability. The minimum switch into 14.5 pF leaves negative margin in reset.
     - high
     - Confirmed: 7 to 17 deg with the switch closed. The clear switch acts only for the first 2 us,
       while the amplifier biases; the rest of reset goes through about 100 kohm with a switched
       1.5 pF across the feedback (D17).
     - ``csa_loop`` in reset (whole run: 54 to 70 deg); ``wakeup`` (whole run)
   * - R21
     - Compression, margin. The output pole, the mirror's pole and the fold pole lag 38 to 73 deg at a
       20 MHz crossover.
     - medium
     - Mirror degeneration 0.1 V, gain-bandwidth near 30 MHz; the compressed crossover lies at 7 to
       13 MHz.
     - ``csa_loop`` at 0.55 and 0.7 V of capacitor bias, three corners (run)
   * - R22
     - slow_cold, least slope. The degenerated mirror caps the first stage's slew.
     - medium
     - 0.1 V of degeneration; the 2 pC transient at slow_cold shows no slew loss, and the slope's limit
       there came from the shaper's swing instead (D19).
     - ``mono`` (whole run: 0.101 mV/fC at slow_cold)
   * - C1
     - Wake-up with C_K at 0 V (first power-up, droop after a long power-down, or power-down during
       recovery). Boost does not charge C_K, so the leakage is not sunk after boost and ready rises
       early.
     - high
     - Open. An integral boost path onto C_K was tried and oscillated (D6); the wake-up bench
       covers the held case only.
     - still open; listed in ``signoff/pending``
   * - C2
     - 50 nA moves the rest about 0.13 V into compression (the pair must tilt towards m2).
     - high
     - Measured: 0.25 V at tt, sensitivity down 35 % and m1 out of saturation. Fixed: a replica pair
       (m2r held at m4's current by a loop through a small integrator) sets the gate of m1, so the main
       pair balances with its inputs equal at every leakage. The rest now moves under 10 mV between 0
       and 50 nA at tt and slow_cold, 42 mV at fast_hot. A first attempt (a follower fed by a copy of
       m4's current) corrected only Ut ln of the ratio and was dropped.
     - ``op``, ``sens`` at 0 and 50 nA (schematic, tt, run: 4.2 to 4.7 mV/fC)
   * - C3
     - Boost settles csa_out to vref, but the rest at 50 nA lies lower, so the output moves after
       boost and ready comes early.
     - high
     - The replica of C2 puts the rest at vref at every leakage, so the boost target is the loop's own
       rest. The wake-up bench runs 0, 1 and 50 nA (a project row holds the 0 and 50 nA points) and
       starts from the slow node, the replica's gate and its integrator as held through power-down.
     - ``wakeup`` and the ``wakeup_leakage`` row (first whole run; unmet for the drift of D11, listed)
   * - C4
     - No check ties ``ready`` to a settled baseline.
     - medium
     - The wake-up measurement fails the run when ready is missing, falls again, or rises before the
       baseline stays within 2 mV, and reports the later of the two times.
     - ``meas.settle wakeup`` and its tests (run)
   * - D1
     - All corners, input window. pfet_01v8 needs 0.95 to 1.11 V of source-gate voltage at 400 uA,
       not 0.45 to 0.75 V; with it the 2 pC point lies below ground at slow_cold.
     - high
     - pfet_01v8_lvt (0.24 to 0.57 V). The window then closes at tt and slow_cold but not at
       fast_hot, where the input sits 0.24 V under vdd.
     - ``op`` (schematic, all corners, run); open at fast_hot
   * - D2
     - ENC. The plan assumed no flicker noise in the kit; the FET models carry it (fnoimod 1), and it
       dominates the input device and the sink below about 300 kHz.
     - high
     - Counted: ``enc`` integrates it, and the datasheet will state that the figure includes it.
     - ``enc`` (schematic, tt, run)
   * - D3
     - ENC. The sink mirror has a ratio of 23 and the load mirror 7.5, so the reference devices' noise
       reaches the fold node multiplied; the first channel read 3,900 e- (schematic, tt, with a noiseless
       stand-in shaper).
     - high
     - Filters on the sink, load and cascode gates, each a device held below threshold (near a
       gigaohm) with 5 to 15 pF, bypassed while ``csa_rst`` is high so wake-up is not slowed.
     - ``enc`` per-device parts (schematic, tt, run)
   * - D4
     - slow_cold, operating point. nfet_01v8 of 0.42 um by 20 um near zero drain-source voltage makes
       the operating point diverge.
     - medium
     - That geometry is not used where the drain-source voltage is near zero.
     - ``op`` (schematic, slow_cold, run)
   * - D5
     - tt, Krummenacher. Narrow (0.42 um) pfets carry about four times the current their W/L
       says, so a three-device stack gave an 11.7 nA tail instead of 3 nA.
     - medium
     - Twelve devices in series: 2.9 nA at tt.
     - ``op`` (schematic, tt, run)
   * - D6
     - Wake-up. A proportional path through the main pair and an integral path onto C_K form two
       integrators around the CSA and oscillate.
     - high
     - Separate proportional boost OTA into the input; the integral path was removed.
     - ``reset_loop`` in boost (schematic, tt, run: 83 deg)
   * - D7
     - CI time. The synthesized sequencer at transistor level needs reltol 1e-4, else its counter
       races through edges; it then runs at about 20 s per simulated us.
     - medium
     - The three logic-bearing benches are kept short (10, 28 and 3 x 35 us).
     - CI log: the first whole sign-off run took 33 minutes; the wake-up and power benches now co-simulate the RTL (D26)
   * - D8
     - tt, 50 nA, reset loop. With C_K of 5 pF the margin was 33 deg (schematic, with a stand-in
       shaper).
     - high
     - C_K of 15 pF. With the rest corrected (C2) the margin at 50 nA is 30 deg: m4's conductance on
       the slow node grows with the leakage while the imbalanced pair's stays small, and the classic
       loop showed 50 deg only because its rest had moved into compression, where Cf is larger.
       Keeping 45 deg this way needs C_K near 90 pF; another compensation is open.
     - ``reset_loop`` (first whole run: 32.7 deg at fast_hot, unresolved at 50 nA at tt and slow_cold; unmet, listed)
   * - D9
     - ENC. The first shaper's three low-current OTAs added about 380 uV referred to its input, some
       470 e-.
     - high
     - Second pass: the gain sits in a first stage built as a charge amplifier (10 pF in, 6.9 pF
       back), folded-cascode OTAs, 360 uA in all. 58 uV at tt, 52 uV at slow_cold, 68 uV at fast_hot,
       about 90 e- of the channel's noise at tt.
     - ``enc`` parts and ``shaper_tb`` (schematic, three corners, run)
   * - D10
     - Phase margin read through an unresolved resonance. The reset loop at 50 nA has a sharp
       low-frequency resonance; the unwrapped phase rose past it and the margin read 389 deg, which
       counted as a pass.
     - high
     - A margin above 180 deg is now an error of the measurement, and the reset-loop sweep has 50
       points a decade.
     - ``tests/test_meas_loop.py``; ``reset_loop`` (run)
   * - D11
     - tt, wake-up. After boost csa_out drifts by about 11 mV/us for tens of us, so the shaper baseline
       is still outside 2 mV at 30 us. The boost mirror's gate was left floating when boost ended
       (fixed); the replica pair also settles slowly after the bias comes up and moves m1's gate.
     - high
     - Open. A faster replica (ten times the current, no integrator capacitor) oscillated, and one
       with a 0.1 pF integrator still wandered; both were dropped.
     - ``wakeup`` (schematic, three corners, run: 18.15 us at slow_cold and fast_hot, no value at tt)
   * - D12
     - fast_hot, 70 C, ENC of the two-stage core. The nmos cascode's gate noise and the bias lines reach
       the fold node through the input device's drain conductance: 458 e- with the sink and cascode gates
       filtered.
     - high
     - A pfet_01v8 cascode with its gate on vss on the input device; with it and the filters the channel
       reads 287 e- on the schematic at the same point.
     - ``enc`` per-device parts (whole run: 254 to 303 e-)
   * - D13
     - fast_hot, 70 C, gate filters. A pseudo-resistor held no dc (``vbn`` at 16 mV); a MOS capacitor's
       gate current across a gigaohm collapsed the cascode gate to 11 mV; a strongly-on pfet resistor
       added 777 e- of its own noise.
     - high
     - Two weak-inversion pfets biased from a wide diode at 10 nA, 0.23 to 0.46 Gohm over the corners
       (scratch ``op`` runs, schematic), with MIM capacitors.
     - ``op`` and ``enc`` at fast_hot (whole run)
   * - D14
     - slow_cold, operating point. nfet_01v8 0.42 x 20 um in series evaluates to NaN at ss near zero
       drain-source voltage; every node went NaN.
     - medium
     - 0.5 um width for those devices.
     - every bench at slow_cold (whole run)
   * - D15
     - slow_cold, 2 pC. The rest sat 95 mV above the input, so the 2 pC swing overloaded the shaper's
       first stage and the slope fell to 0.094 mV/fC.
     - medium
     - The reference's offset current has a part that follows the nfet threshold: 54 mV at slow_cold,
       75 mV at tt, 106 mV at fast_hot.
     - ``mono`` at slow_cold (whole run: 0.101 mV/fC, 1 % over the limit)
   * - D16
     - slow_cold, compression. A triode nfet as the nulling resistor lost its drive and the loop read
       -62 deg.
     - high
     - 1.3 kohm poly resistor.
     - ``csa_loop`` (whole run: 54 to 70 deg)
   * - D17
     - Reset. Several Mohm of reset path kept 54 deg but let the Krummenacher's nA hold ``csa_out`` up to
       1 V from the input, and the channel woke railed.
     - high
     - About 100 kohm with 1.5 pF switched across the feedback during reset.
     - ``csa_loop`` in reset and ``wakeup`` (whole run)
   * - D18
     - Wake-up. ``o2`` floated in power-down and the output nfet held the input at 0 V; the filter
       bypasses took 4 us; the reset left ``csa_out`` 80 mV under vref and the boost then wound the slow
       node up; the channel woke railed.
     - high
     - Power-down gate on ``o2``, transmission-gate bypasses, a 10 nA OTA that brings ``csa_out`` to
       vref during boost, reset 6 us with a 2 us clear.
     - ``wakeup`` (whole run: 18.15 us at 1 nA at every corner)
   * - D19
     - Peaking and slope. The two-stage CSA's rise gave 1.22 us at tt; shortening the shaper lowered the
       2 pC slope at slow_cold.
     - medium
     - Shaping resistors scaled by 0.72, last stage gain 1.42 with its level shift to vss.
     - ``pulse`` and ``mono`` (whole run)
   * - D20
     - Extracted core. The drawn capacitor array adds about 44 fF between ``in`` and ``fb``, and the
       sensitivity fell 15 %.
     - medium
     - Parallel MIM cut to 5.5 x 3.05 um.
     - ``sens`` (whole run, extracted core: 4.52 to 6.22 mV/fC)
   * - D21
     - Reset loop with the two-stage core. The return ratio reads a flat 1e6 at -179 deg below 0.1 Hz:
       through the supply's 0.3 ohm, ``csa_out`` moves vdd and vref, a path around the break that makes
       the broken loop unstable while the closed one is stable (20 s transients).
     - high
     - The bench measures the loop on a stiff supply from 1 uHz. It then showed 42.7 deg at slow_cold in
       boost at 50 nA, from the pole of the boost OTA's mirror; the mirror is now 0.5 x 2 um.
     - ``reset_loop`` (CI's whole run on commit 8aa3e94: 42.7 deg; CI's whole run on commit 71b9fe6
       after the mirror change: 53.7 to 59.9 deg)
   * - D22
     - Wake-up from an empty slow node. A boost through m3 sees its loop gain change 300 times with the
       leakage.
     - high
     - Open after three attempts (``doc/notes.rst``).
     - ``wakeup`` empty start (whole run: met at 0 nA only; listed)
   * - D23
     - fast_hot, power-down. The reference's new divider drew 4 uA (7.5 uA in all).
     - medium
     - Power-down switch on the divider.
     - ``powerdown`` (whole run: 0.41 uA)
   * - D24
     - slow_cold, 50 nA, wake-up from a held node. The baseline settles at 25 us and the probe reads
       -98.6 %; at 0 nA it settles 16 ns after ``ready``.
     - high
     - Open. A lower-resistance lvt reset path fixed 0 nA but leaked in acquisition and broke the CSA
       loop's low-frequency phase at fast_hot, so it was not kept.
     - ``wakeup_leakage`` (whole run; listed)
   * - D25
     - Drawn core. The first cut's ``xcfn`` was written with its gate on vss, so it was no capacitor.
     - low
     - Found in LVS while drawing; the core now uses a MIM there.
     - ``signoff run signoff/csa_core.toml`` (run: pass)
   * - D26
     - CI time. The transistor-level sequencer costs about 25 s of CPU per simulated us.
     - medium
     - The wake-up and power benches run the RTL through d_cosim; the power-down bench keeps the kit
       cells at reltol 1e-4, as the default reads its current 10 to 25 % low. The co-simulated edges
       match the transistor logic within 2 ns.
     - whole run: 10.5 minutes on 8 cores
   * - D27
     - The kit's sf corner at 1.62 V and 0 C, CSA in reset. The input sits at 0.96 V, where the
       pfet_01v8 switch of the reset capacitor barely conducts: 33 deg.
     - high
     - None yet. An lvt switch gave 68.2 deg but leaked after a 10 pC overload at fast_hot, so the
       channel had not recovered before the probe (CI on d2cac2c); it was not kept. Listed.
     - ``make crossed`` (``csa_loop`` on 3e4d94b: 33 deg, listed); ``recovery_overload`` (CI on d2cac2c
       failed with the lvt switch; CI on ca83623 met with the plain one)
   * - D28
     - The kit's fs corner at 1.98 V and 70 C, and high passives on ff at 1.98 V and 70 C. The input
       sits 0.22 to 0.28 V under vdd, so the rest is 7.6 and 31.6 mV inside the output's 50 mV ceiling
       margin, and the CSA loop's point 0.15 V above the rest gives no value.
     - medium
     - None yet. The sensitivity, peaking, slope and ENC hold there. Listed in ``signoff/pending``.
     - ``make crossed`` (``op`` and ``csa_loop`` on 3e4d94b, run; listed, not a CI row)
   * - D29
     - High passives on ff at 1.98 V and 70 C. Peaking 1.309 us against 1.3.
     - low
     - None. A shorter shaper costs slow_cold its least slope (D30). Listed.
     - ``make crossed`` (``pulse`` on 3e4d94b, run; listed, not a CI row)
   * - D30
     - Low passives on ss at 1.62 V and 0 C, and the kit's fs at 1.62 V and 0 C. Least slope 0.087 and
       0.090 mV/fC, from the slow CSA's ballistic deficit at 2 pC under a short shaper.
     - high
     - None yet; a faster CSA slew at the slow corners is the way. Listed.
     - ``make crossed`` (``mono`` on 3e4d94b, run; listed, not a CI row)
   * - D31
     - Model, fast_hot, 2 to 126 fC. A shaper of real poles fitted to a step left the model 4 to 8 %
       low against the transistors.
     - medium
     - Two second-order sections, fitted on the CSA's own waveforms, each weighed by its peak.
     - ``agree`` at every corner, row ``model_agreement`` (CI on ca83623: worst ratio 0.83 to 0.86, met)
   * - D32
     - Model, 63 fC to 2 pC. An instant discharge pair and a CSA slewing at its steepest rate put the
       model 14 to 16 % low.
     - medium
     - Discharge threshold and CSA slew fitted from the CSA's 63 fC and 2 pC records, with a 1 us lag
       on the Krummenacher's currents.
     - ``agree`` at every corner (CI on ca83623, met)
   * - D33
     - Model in power-down. A division by the supply at the first Newton step gave no operating point,
       and the bias pin floated to kilovolts under the host's current.
     - medium
     - The supply held above 0.5 V in the division, a clock follower for the period count, a fixed load
       on the bias pin.
     - ``seq``, whose model testbench starts in power-down (CI on ca83623: 0 failures); ``make
       model-records`` on 0995d2f (run, no failure)
   * - D34
     - Sequencer testbench. ngspice waits forever if d_cosim cannot open its Icarus image.
     - low
     - ``meas/seq.py`` checks for the image first and fails.
     - Checked by hand when written (a missing image makes ``meas.seq`` exit non-zero); no unit test yet
   * - D35
     - Sequencer, a count slip. Ready raised from the clear phase's count comes 4 us early.
     - high
     - Planted as ``tests/faults/sequencer_ready_count.patch``; both testbenches catch it.
     - ``[[fault]]`` on ``sequencer_bench`` (CI on ca83623: caught)
   * - D36
     - Shaper, a drawing slip. The second stage's feedback MIM at its input MIM's size drops the band
       gain and lengthens the peaking to 1.466 us at slow_cold; the model's fit follows it.
     - high
     - Planted as ``tests/faults/shaper_feedback_mim_size.patch``.
     - ``[[fault]]`` on ``peaking`` (CI on ca83623: caught); ``agree`` on a patched copy of 0995d2f
       (scratch, run)
   * - D37
     - Sequencer flow, slow corner. The stock flow buffers ports with the kit's delay buffer.
     - low
     - ``BUFFER_PORTS_ARGS`` names buf_2.
     - ``flow``, rows ``flow_violations``, ``slack_slow``, ``slack_fast`` (CI on ca83623: 0 violations,
       0.625 and 0.156 ns, met)
   * - D38
     - Sequencer testbench in a clone whose path has capitals. ngspice lowercases d_cosim's file name,
       Icarus does not start, and the outputs stay at their first values (24 failures).
     - high
     - The deck names the project root relative to the run folder; a failed co-simulator start is an
       error.
     - ``tests/test_seq.py``; ``seq`` in CI from a ``mktemp`` clone on 9e40002 (0 failures)
   * - D39
     - Power-down entered from acquisition at fast_hot: the shaper otas' output gates float and the
       front draws 44.5 uA 1 ms after ``en`` falls.
     - high
     - A pdb-gated pfet holds each ota's output gate at vdd.
     - ``powerdown_entry``, row ``powerdown_entry`` at every corner, 1 and 50 nA (CI on e0d10bc: 0.25
       to 0.27 uA at fast_hot, met)
   * - D40
     - Least slope near 2 pC at slow_cold: stage 3's input resistor outpulls ``xota2``'s sink at the
       foot of ``o2``'s swing, 0.077 mV/fC between 1.95 and 2 pC.
     - high
     - Stage 3 at twice its impedance, same gain and time constant.
     - ``mono`` with steps at 1.8, 1.9 and 1.95 pC, row ``monotonic`` (CI on e0d10bc: 0.119 to
       0.122 mV/fC, met)
   * - D41
     - Wake-up at slow_cold: the reset opens with charge left on the input, and the offset pairs wind
       the slow node 14 mV past its setting; 9.0 mV off at ``ready`` at 1 nA.
     - high
     - An input offset pair takes that charge; the slow-node pairs start 2 us later.
     - ``wakeup`` judged against the acquiring copy (CI on e0d10bc: met at tt and fast_hot, slow_cold
       1 and 50 nA open, listed)
   * - D42
     - Wake-up with the input at vss (0 nA): the shaper's first stage takes the CSA's climb and holds
       ``o1`` at its floor; 11 mV off at ``ready``.
     - high
     - The first stage is shorted through reset.
     - ``wakeup`` row ``wakeup_low`` (CI on e0d10bc: tt and fast_hot met, slow_cold open, listed)
   * - D43
     - Sequencer cell netlist simulated with time steps of 1 ns or more counts wrongly and raises
       ``ready`` 0.3 us after ``en``.
     - low
     - No bench clocks the cell netlist; the wake-up benches co-simulate the RTL.
     - Scratch runs on c9ed266 (0.2 ns steps count right)
   * - D44
     - First power-up. ``en`` high during the supply ramp leaves the sequencer unreset; from an empty
       slow node the gain stays low for tens of milliseconds after ``ready``.
     - medium
     - The datasheet requires ``en`` low while vdd ramps; the empty start stays listed open.
     - Scratch power-up transient at tt on 3e2a3cb
   * - D45
     - Empty slow node, slow_cold, 1 nA: the input offset pair sinks the leakage through boost, and the
       baseline then drifts 9.58 mV off.
     - high
     - None kept; three attempts recorded.
     - ``wakeup`` row ``wakeup_empty_baseline`` (``signoff sim`` on 21e7f5c, open, listed)
