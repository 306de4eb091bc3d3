rappel-front datasheet
======================

rappel-front is a one-channel charge readout for SKY130, delivered as a hard macro for a handheld
intraoperative radiation probe. It reads a 10 pF silicon diode from 0.5 fC to 2 pC in one range and
draws 1.67 mW while acquiring. Between bursts it powers down to 0.44 uA at fast_hot, which the front
reaches within about 100 us of ``en`` falling (``powerdown_entry``, ``signoff sim`` on c9ed266), and ``ready`` rises 18.15 us after ``en`` returns, with
the baseline settled except in the open cases listed at the end (CI's sign-off run on commit e0d10bc,
CSA core extracted, other blocks schematic).

The range comes from dynamic signal compression. The charge-sensitive amplifier (CSA) integrates onto
an nfet_01v8 used as a MOS capacitor in parallel with a small MIM. A small charge leaves the capacitor's
channel depleted, so the feedback capacitance is near 0.15 pF and the gain is about 5.8 mV/fC at the
shaper's peak at tt (``mono`` in ``make datasheet-figures`` on be02105, CSA core extracted). A large
charge raises the capacitor's gate-source voltage until the channel inverts, and the feedback
capacitance grows towards 9 pF, so the gain falls roughly logarithmically to 0.12 mV/fC at 2 pC. A Krummenacher transconductor resets the CSA continuously, sets its rest point and so the onset of
compression, and sinks up to 50 nA of detector leakage. A CR-(RC)2 shaper with a 1 us peaking time
drives the output.

Block diagram
-------------

::

   in --+--[ nfet_01v8 MOS capacitor || MIM ]------------------+
        |   reset: clear switch, then ~100 kohm and 1.5 pF      |
        +--|> folded cascode, lvt input --> class-A output -----+-- csa_out --> shaper: CR, RC, RC --> out
        |                                                        |
        +--< Krummenacher: pair, slow node C_K, boost OTA, discharge pair --+
                     ^ vref from kink_reference
   ibias --> bias (power-down gates)          clk, en --> wake_sequencer --> bias_on, csa_rst, csa_clear, boost, ready

Each analog block is one SPICE subcircuit in ``analog/``. The CSA core (``csa_core``) is drawn by
``layout/csa_core.py`` and checked in Magic and netgen; the other blocks are schematics. The sequencer
is SystemVerilog (``rtl/wake_sequencer.sv``), synthesised onto sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in
     - analog input
     - Detector anode, 10 pF, leakage 0 to 50 nA into the pin
   * - out
     - analog output
     - Shaper output, positive pulses on a baseline near 0.15 vdd, load up to 2 pF
   * - ibias
     - analog input
     - 10 uA sunk from the host's current source
   * - clk
     - digital input
     - 10 MHz clock, may run during power-down
   * - en
     - digital input
     - High to acquire, low to power down; asynchronous. Must be low while vdd ramps up; the
       sequencer is reset only by en low.
   * - ready
     - digital output
     - High 182 clock periods after ``en`` rises (18.15 us at 10 MHz), by count; the baseline is then
       within 2 mV except in the open cases below
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 to 1.98 V, through 0.3 ohm of supply line in every bench
   * - Temperature
     - 0 to 70 C
   * - Bias current
     - 10 uA, through a pmos mirror of the host
   * - Detector
     - 10 pF, leakage 0 to 50 nA
   * - Clock
     - 10 MHz, 1 ns edges
   * - Output load
     - 2 pF

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 70 C, low resistors and capacitors).

Operation
---------

Charge entering ``in`` pulls ``csa_out`` down from its rest. The shaper differentiates that step and
integrates it twice, so ``out`` rises to a peak about 1 us after the charge and returns to its baseline.
The Krummenacher then removes the charge from the feedback capacitor over some tens of microseconds,
and a discharge pair joins it once ``csa_out`` is several hundred millivolts from rest, so the channel is
ready for the next hit 60 to 105 us after 2 pC and 167 to 365 us after 10 pC over the corners and
leakages (CI's run on e0d10bc, CSA core extracted).

While ``en`` is low the sequencer holds ``bias_on`` and ``boost`` low and ``csa_rst`` and ``csa_clear``
high. Every bias line is off, every output stage is held off, and the Krummenacher's slow node keeps,
on its capacitor, the leakage setting it had. When ``en`` rises the sequencer runs through the phases below, counting periods of
``clk``, and gates its own clock off once ``ready`` is high. ``en`` low at any phase clears every output
at once, and a later rise starts the sequence again from the beginning. The front's current falls
within about 100 us (``signoff sim`` on c9ed266), and 1 ms after ``en`` falls from acquisition it draws 0.25 to 0.27 uA at fast_hot and a few
nanoamperes at tt and slow_cold (``powerdown_entry`` in the table, which leaves out the sequencer's
cells).

.. list-table:: Wake-up sequence at 10 MHz
   :header-rows: 1

   * - Phase
     - Length
     - What happens
   * - Synchronise
     - 2 periods
     - ``en`` passes two flops; ``bias_on`` rises
   * - Clear
     - 20 periods
     - A small switch joins ``in`` and ``csa_out`` while the bias comes up
   * - Reset
     - 40 more periods
     - About 100 kohm and a switched 1.5 pF hold ``csa_out`` at the input's level; the shaper's first
       stage is shorted, so it leaves reset in the same state from either rail
   * - Boost
     - 60 periods
     - An offset pair sinks the charge that the reset leaves on the input and a 10 nA OTA brings
       ``csa_out`` to the rest while the held slow node sinks the leakage; 2 us in, two offset pairs
       act on the slow node if ``csa_out`` is still far from the rest
   * - Settle
     - 60 periods
     - The Krummenacher alone; ``ready`` rises at the end, 18.15 us after ``en``

Characteristics
---------------

The table holds every row of the specification and the project's own rows at each corner, from
CI's whole sign-off run on commit e0d10bc (``signoff run signoff/rappel.toml`` and
``signoff run signoff/csa_core.toml``). In the channel's rows the CSA core is simulated from its
extracted layout and the other blocks from their schematics. Sensitivity is given over 1 to 20 fC and over the leakage points, ENC
at 0 and 70 C. The noise of the clocked circuit is an estimate from ``.noise``, which ngspice gives
for the acquiring channel only.

.. include:: datasheet_table.rst

In the same CI run the CSA core alone, extracted, keeps 72.1, 83.1 and 57.2 degrees of phase margin at tt, slow_cold and
fast_hot (``core_stability``) and covers 53,405 um2.

Curves
------

The curves come from ``make datasheet-figures`` and ``make model-records`` on commit be02105 (tt, CSA core
extracted, other blocks schematic, unless a caption says otherwise).

.. figure:: figures/transfer_tt.png

   Shaper peak against charge, transistors (``mono``) and the Verilog-A model with parameters fitted
   in the same run (``agree``).

.. figure:: figures/pulses_tt.png

   Pulse shapes at 1.03, 18.4 and 2000 fC (``mono``); the peak comes at 1.05, 1.01 and 0.82 us.

.. figure:: figures/cap_cv.png

   The feedback capacitor's C-V with its channel near the rest point, at the three corners
   (``cap_cv``, schematic device).

.. figure:: figures/enc_cdet.png

   ENC against detector capacitance at 1 nA and 27 C (``enc``): 202, 266, 396 and 652 e- rms at 5, 10,
   20 and 40 pF, about 138 e- plus 12.9 e- per pF.

.. figure:: figures/wakeup_tt.png

   A wake-up at 1 nA with the sequencer's RTL co-simulated (``wakeup``): ``en`` at 1 us, the baseline
   within 2 mV of a channel kept acquiring 11.49 us later, ``ready`` at 18.15 us after ``en``, and a
   10 fC probe after ``ready`` within 0.97 % of that channel.

.. figure:: figures/csa_core_layout.png

   The drawn CSA core: interdigitated input device with dummies, common-centroid MOS capacitor array
   with guard rings, filter and compensation MIMs over the device rows.

Hold and wake-up from an empty slow node
----------------------------------------

Over a 1 s power-down at fast_hot and 50 nA the held slow node droops 0.99 mV from 0.340 V (``hold``,
``signoff sim`` at fast_hot on 6027c90, CSA core extracted, other blocks schematic, gmin lowered to
1e-15 S). A wake-up after a longer power-down, or from an empty node, needs the node brought to the
present leakage, and nothing does that before ``ready``. At 0 nA, where the empty node is close to its
setting, the channel wakes at every corner; at 1 and 50 nA a 10 fC probe after ``ready`` reads 11 to
13 % and 75 to 81 % low (``signoff sim`` of ``wakeup`` on 3e2a3cb, CSA core extracted, other blocks
schematic). At slow_cold and 1 nA the baseline is still 9.58 mV over the acquiring copy's 20 us after
``en``, as ``csa_out`` drifts down at 6.7 mV/us once boost ends (``signoff sim`` of ``wakeup`` on
21e7f5c, CSA core extracted, other blocks schematic). A first power-up fails the same way. At tt with
1 nA, a 50 us supply ramp and ``en`` raised 2 us after it, a 10 fC probe reads 10 % low 10 us after ``ready`` and 18.7 % low from 0.5 ms
on, while the baseline is within 0.1 mV because the shaper is ac coupled. The gain stays more than
5 % low until about 52 ms after ``ready``, as the slow node charges to its setting through m4 (scratch
transient on 3e2a3cb, sequencer RTL co-simulated, CSA core extracted). These rows are open (below).

Verilog-A model
---------------

``model/rappel_front.va`` models the macro with its pins; ``model/rappel_channel.va`` models the
analog part with the sequencer's outputs as inputs, for the testbench that runs the RTL around it. Both
compile with OpenVAF and use only continuous-time constructs. The model holds

* the CSA as a transconductance into a Miller integrator that slews at ``i_max / c_out``, and the
  feedback capacitor's charge q(v) = cf0 v + c_inv s_k ln(1 + exp((v - v_k) / s_k)), a smooth fit to
  the capacitor's C-V with the gate at the input's rest;
* the Krummenacher as its fast pair (tail ``i_k0`` plus two copies of m4), the m4 diode on C_K with m3
  sinking ``n_k`` times its current, and the discharge pair, all lagging by ``tau_krum``;
* the shaper as a differentiator whose first stage slews, two second-order sections and a gain;
* the wake-up as the sequencer's phases (``rappel_front`` counts clock periods by integrating the
  clock's edges while ``en`` is high) acting on the same equations: the reset conductances, the boost
  OTA and a baseline that follows the bias.

``agree`` (``meas/agree.py``) fits the model at each corner from block simulations of the same run: the
capacitor's C-V, the CSA's response to 2 fC, 63 fC and 2 pC, and the shaper driven by those CSA
waveforms. It then runs the model and the transistor channel at twelve charges from 1 fC to 2 pC and
prints the worst difference over the larger of 5 % and 1 mV.

.. list-table:: Model against transistors, CI's run on e0d10bc
   :header-rows: 1

   * - Corner
     - Worst ratio
     - At
   * - tt
     - 0.684
     - 1 pC, model 3.4 % low
   * - slow_cold
     - 0.544
     - 126 fC, model 2.8 % high
   * - fast_hot
     - 0.714
     - 1 pC, model 3.6 % low

``make model-records`` runs the model, with the parameters that ``agree`` fitted at tt in the same make
run, over 200 charges and a 10 kHz pulse train; neither is run in CI. On commit be02105 the model's
peak rises monotonically over the 200 charges from 2.85 mV at 0.5 fC to 960.5 mV at 2 pC, with a least
slope of 0.131 mV/fC between 1.92 and 2 pC. A train of 20 fC pulses at 10 kHz shifts the baseline by at
most 0.63 mV and moves the peaks by -1.0 % to +0.3 %; 2 pC and 2 fC in turn shift it by less than
0.1 mV and move the peaks by at most 0.21 %. The script flagged no failure. Under the planted shaper fault (``tests/faults/shaper_feedback_mim_size.patch``) the
fit follows the circuit: ``agree`` at tt on a patched copy of 0995d2f (scratch, CSA core extracted)
gave a differentiator of 580 ns against 328 ns and still agreed (worst ratio 0.96), while the peaking
row failed at slow_cold (1.466 us, ``pulse`` on the same copy).

.. figure:: figures/model_transfer.png

   The model's shaper peak at 200 charges from 0.5 fC to 2 pC, and the slope between neighbours.

.. figure:: figures/model_train.png

   The model at 10 kHz: 20 fC pulses, and 2 pC and 2 fC in turn.

Sequencer
---------

``meas/seq.py`` runs the Icarus testbench (``tests/sequencer/wake_sequencer_tb.sv``, with the reset
test that counts unknown outputs) and a testbench in ngspice where the RTL, through d_cosim, drives
``rappel_channel`` (``benches/seq_model.sp``). The second checks that ``ready`` rises only after the
model's baseline stays within 2 mV, that ``en`` low in each phase clears every output within two clock
periods and a later rise restarts the sequence at its counts, and that a stopped clock leaves every
output static. ``flow/run.py`` takes the sequencer through the kit's stock OpenROAD flow on sky130hd and
times the routed result at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with
a 5 % derate.

Open rows
---------

The rows below are not met and stay in ``signoff/pending`` with these figures, from CI's run on
e0d10bc (CSA core extracted, other blocks schematic) unless the row says otherwise. The table above
gives no value for these rows, because a row with a failed run has none in ``values.csv``. The
baseline is judged against a copy of the channel that stays acquiring.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Reason
   * - Wake-up at 1 nA, slow_cold
     - 1.08 mV off at ``ready``, then 2.09 mV before the probe
     - The Krummenacher's 0.25 nA reference wakes over some 40 us (scratch transients on 7c28424), so
       the pair runs without its fixed tail after boost; four attempts on the reference are recorded in ``doc/notes.rst``
   * - Wake-up at 50 nA, slow_cold
     - 4.45 mV off before the probe, which reads within 1 %
     - As above
   * - Wake-up with the input at vss, 0 nA, slow_cold
     - 2.32 mV off at ``ready``, 2.69 mV before the probe
     - The reference and m1's return mirror still start after boost; three preset attempts are
       recorded
   * - Wake-up from an empty slow node, 1 and 50 nA
     - probe 11 to 13 % and 75 to 81 % low; a first power-up stays more than 5 % low for about 52 ms
       after ``ready``
     - Nothing brings the slow node to the leakage setting before ``ready``
   * - Baseline from an empty slow node, 1 nA, slow_cold
     - 9.58 mV off 20 us after ``en`` (``signoff sim`` of ``wakeup`` on 21e7f5c)
     - The input offset pair sinks the leakage through boost, so the node is never filled and
       ``csa_out`` drifts after boost; three attempts are recorded in ``doc/notes.rst``
   * - Crossed corners (not rows, ``make crossed`` on 3e4d94b, CSA core extracted)
     - CSA loop in reset 33.0 deg at sf, 1.62 V, 0 C (31.5 deg with the shaper's first stage shorted
       through reset, ``signoff sim`` on 4866d7a); output ceiling 7.6 mV at fs, 1.98 V, 70 C and 31.6 mV
       with high passives
     - Listed with their causes in ``doc/notes.rst``; the CSA loop's lvt switch fixed its case and
       broke recovery from 10 pC at fast_hot, so it was not kept

The ENC stretch row (200 e- rms) is printed and gates nothing: 253 to 303 e- rms.
