Design review findings
======================

The table lists the findings R1 to R9 of "Design review of the quadrature generator
plan", cases 1 to 3 of "Cases from a second review of the plan", kept here as S1 to
S3, and the findings T1 to T3 of the first document's section "Third review: the cell
targets". All of them
stand, and each is listed with its fix and the test or run that covers it. The second
document gave no severities, so those of S1 to S3 are our own.

So far the project has the rppd, cap_cmim, npn13G2 pair and sg13_hv mirror primitives,
the ``rccr``, ``vga``, ``outbuf`` and ``detector`` cells with their benches, and the
RC-CR, VGA, buffer and detector parts of the sizing script. The loop, the bias cell and
the block are not built, so several of the tests and runs named below are not written
yet, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The settling figure took its final value from the bench's own last 0.2 us,
       so a loop that needed 5.8 us printed 1.32 us and passed, and a frozen loop
       printed about 0.01 us. No case just past the 5 us limit could fail.
     - serious
     - The final value counts only when the last two 0.2 us windows agree within
       0.05 dB. Otherwise the bench prints no finite value and the row fails.
       Settling is tracked over three-cycle windows.
     - Tests of ``benches/iq_measure.tcl`` with synthetic envelopes that settle just
       inside and just past 5 us, a frozen loop and a run that ends before settling.
       Not written yet.
   * - R2
     - The integrator started discharged, about 1 V from its working range, and an
       undegenerated pair slewed ``vint`` at about 0.1 V/us. The control sat at its
       clamp for 10 us or more, every run read about 9 dB at 2 GHz, and the
       open-control fault could not turn a pass into a fail.
     - serious
     - The ``loop`` cell precharges ``vint`` to the control stage's reference until
       ``ready`` rises, clamps it to a few VT around that reference, and degenerates
       the comparator pair. The sizing model covers the slewing part, and the bench
       lengths follow from it.
     - The settledness check on every window of the ``lo`` bench, the ``startup``
       row, and the sizing model's settling time against the simulated one. Not written
       yet, as the sizing script has no loop model yet.
   * - R3
     - The locked PSRR rows cover 1, 2 and 3 GHz, but the psrr bench drove only
       2 GHz. The benches also needed 315 runs and about 409 CPU minutes after
       extraction, 51 minutes on 8 cores before layout, DRC, LVS and the faults.
     - serious
     - The binding rows share one ``lo`` bench that runs 1 GHz, a step to 3 GHz and
       2 GHz in one run with the supply ripple throughout, and prints each figure once
       per frequency. That is 46 ``lo`` runs plus the faults, about 290 CPU minutes.
       A 2-core machine still cannot finish CI within 60 minutes, which stays a known
       limit.
     - The CI wall time, reported in every closing note. The ``lo`` bench is not
       written yet, so the run count and the cost per microsecond are still
       estimates.
   * - R4
     - A preamp gain of 4 on 125 mV peak needs 0.5 V peak, and the 3 GHz pole into
       about 20 fF limits R_L to 1.74 kOhm. At 0.2 mA the preamp limited at 0.21 V,
       the detector slope fell to about 1 mV per dB, and the comparator offset alone
       was worth 1.9 dB per standard deviation.
     - serious
     - The preamp runs at about 0.4 mA with I x R_L of at least 0.71 V. The
       detector bases are AC coupled from one shared bias, so the preamps' level
       mismatch does not reach the detectors.
     - The ``detector`` bench and its rows ``detector_slope`` (at 1 and 3 GHz, at the
       smallest and largest level, every corner) and ``detector_offset_mc``, with
       ``detector_preamp_gain`` and ``detector_preamp_use`` printed beside them. The
       drawn preamp runs at 0.45 mA with I x RL of about 1.0 V and the clamps' bases on
       one shared VBD. The slope row is not met (see T1), and the block's
       ``amplitude_imbalance_mc`` row is not written yet.
   * - R5
     - Discharging 0.55 pF at 3 GHz and 62.5 mV peak needs 0.65 mA, and a 0.7 mA
       sink gives only 0.61 mA at slow_hot with res wcs, so each follower cut off on
       every falling edge. Sinks of 1.12 mA put the fast_cold current at 8.6 mA,
       over the 8 mA row.
     - serious
     - A standing sink near 0.7 mA with an active pull-down, sized from C omega V at
       slow_hot with the extracted load and a margin of 1.5, and the current summed
       again at fast_cold with res bcs. S1 shows that the planned cross-drive of the
       pull-down does not work, and replaces it.
     - The ``outbuf`` bench at every corner into 0.55 pF, with the rows
       ``outbuf_min_current`` and ``outbuf_idd``, and the buffer part of the sizing
       script, which prints C omega V at every corner against the standing current and
       the loop gain of the pull-down. The block's ``output_swing`` and
       ``supply_current`` rows are not written yet.
   * - R6
     - The I/Q gain ratio is exp(Vc/VT), so a fixed clamp gave plus or minus 9 dB at
       27 C but 6.8 dB at 125 C. At fast and hot with fast passives f0 is 2.42 GHz,
       1 GHz needs 7.7 dB, and the loop railed short of balance. At slow_hot the loop
       time constant stretched to about 610 ns.
     - serious
     - PTAT tails for the control stage and the comparator, a range of plus or minus
       12 dB at every temperature, and the locked corner fast_hot_low (ff, bcs
       passives, 125 C, 2.375 V). The follower VCE with the control at a clamp is
       checked (see S2).
     - The fast_hot_low corner of every binding row. It is in the locked limits and
       already runs the ``rccr`` and ``vga`` rows, and the sizing script predicts f0
       there. The ``vga`` bench measures the ratio slope and the gain at every corner
       (``vga_ratio_slope`` and ``vga_gain``): at slow_hot 0.200 dB/mV and 2.6 dB at
       3 GHz, at fast_cold 0.351 dB/mV and 6.2 dB, so plus or minus 12 dB takes 33 mV
       to 58 mV of control. The slope is about 20 percent below exp(Vc/VT), and the
       loop's clamp must be sized from the 58 mV. The sizing script compares both with
       its model at every corner. The loop, its range check and the ``vce_max`` row are
       not written yet.
   * - R7
     - The PSRR window began while the loop was still settling, and at
       tau = 213 ns the decaying error put 0.5 mV to 0.95 mV into the bins at the LO
       plus or minus 1 MHz, so a circuit with perfect rejection read 21 dB to 26 dB.
       One-cycle windows at 3 GHz with a 10 ps step also wobbled by plus or minus
       0.18 dB.
     - serious
     - Every window starts only after the settledness check passes from the
       precharged state. The transient step and the linearised data follow the LO
       period (32 points a period), and settling is tracked over three-cycle windows.
     - Tests of ``benches/iq_measure.tcl`` with a settling tail under a ripple tone,
       and with one-cycle against three-cycle windows. Not written yet.
   * - R8
     - The startup bench's figure had no bound and every other bench starts from an
       operating point, so a reference that never started at fast_cold would still
       have passed CI.
     - moderate
     - A binding row ``startup`` (at most 2 us from the end of a 1 us VDD ramp until
       the imbalance is within 1 dB) at every corner, a bench that prints no value
       when the reference never starts, and the planted fault ``no_startup``.
     - The ``startup`` row, which is locked and pending. Its bench and the
       ``no_startup`` fault are not written yet.
   * - R9
     - With ``quadgen:spec:*`` pending, a met ``phase_error`` row that later failed
       by 3.2 degrees fell under the wildcard, and CI passed with SIGNOFF OPEN.
     - moderate
     - Once a row has been measured, its wildcard line gives way to one line per
       unmet row, and each line is deleted in the change that first meets its row.
       The locked list is narrowed in the same way at each review.
     - The lock check of ``signoff run``, which refuses pending rows that are not on
       the locked list, and its check that something still fails under each pending
       row, both in every CI run. The pending list names each unmet measured row on a
       line of its own.
   * - S1
     - At 3 GHz the load draws its largest discharge current at the falling zero
       crossing, where the opposite phase that drives the sink gate is crossing zero
       too. The pull-down current is in phase with the voltage, 90 degrees from the
       load current, so it adds to what the follower must carry. At slow_hot
       (0.64 mA standing, 0.52 mA peak load at 200 mVppd, 0.4 mA peak pull-down) the
       follower needs 0.66 mA and cuts off. The 1.5 margin as standing current
       instead adds about 1.1 mA and breaks the 8 mA row.
     - serious
     - In ``outbuf`` each sink's gate is driven, AC coupled through a cap_cmim, from
       a small rppd resistor in its own follower's collector, so that the sink current
       rises as the follower current falls.
     - The ``outbuf`` bench's row ``outbuf_min_current``: the smallest emitter current
       of any follower over the 3 GHz runs at every corner, read from the device
       currents by ``benches/follower_current.tcl``. In a one-cell study at slow_hot
       into 0.55 pF, the smallest follower current was 0.31 mA with the own-collector
       drive, 0.27 mA with none and 0.21 mA with the opposite-phase drive. In the
       sign-off run at f912c4f the row reads 0.086 mA at rc_high_fast and 0.0998 mA
       at fast_cold (0.0997 mA in the CI run at 6f97e07), not met.
   * - S2
     - The VGA dumps its unused current to VDD, so the load's DC drop follows the
       steering fraction. The ``dc`` bench solves one operating point with no LO,
       where the control sits at neither a correcting value nor a clamp. At
       fast_cold it reads 1.35 V and passes, while an 8 dB correction puts 1.52 V on
       a follower and the 12 dB clamp 1.59 V, over the 1.5 V limit.
     - serious
     - Not built yet. The ``dc`` bench also solves the operating point with ``vint``
       forced to each clamp, and prints the largest VCE over all the solutions as
       ``vce_max_v``.
     - The ``vce_max`` row at every corner, fast_cold included. Not written yet.
   * - S3
     - The block must work at -40 C and 2.375 V, where VBE is largest and the
       headroom smallest, but the only locked corner at -40 C is fast at 2.625 V. The
       slow and cold crossing runs each block's shortest bench, which for
       ``quadgen`` is ``dc``. A reference that does not start there, or a starved
       comparator tail, would still be recorded as good.
     - moderate
     - Not built yet. At the slow and cold crossing (ss, wcs, -40 C, 2.375 V) the
       ``lo`` and ``startup`` benches also run on ``quadgen``, judged by the locked
       limits, besides each sub-block's shortest bench.
     - The corner crossings study. Not run yet.

   * - T1
     - The detector preamp was sized exactly at its clipping limit. A pair with
       I x R_L = 0.71 V and its load pole at 3 GHz delivers at most 0.50 V peak there,
       the target, and 0.46 V at slow_hot, and a clipped peak has almost no slope.
     - serious
     - Preamps at the pins with a gain of about 2, within about 60 percent of their
       tail at the largest level; slope rows at the smallest and largest levels.
     - The ``detector`` bench: ``detector_slope`` at 1 and 3 GHz at 250 mVpp and
       1.1 Vpp, every corner, and ``detector_preamp_use``. The row is not met. The
       plan's 30 mV per dB counted the preamp's whole differential peak, which a
       follower detector halves; the drawn clamp detector reads the collector's
       peak-to-peak instead, but no recorded attempt reaches 25 mV per dB at both
       levels, and the drawn preamp uses all of its tail at 1.1 Vpp.
   * - T2
     - Mismatch after the network moved phase and no row held it. A single-instance
       follower gives about 1 degree of I/Q phase sigma at 3 GHz into 0.55 pF.
     - serious
     - A 0.5 degree budget line for the followers and the VGA-node loads, followers
       of several instances, preamps off the VGA node, and a 40-sample phase row
       through network, VGAs and buffers.
     - The row ``outbuf_phase_error_mc``. The followers are two Nx = 1 instances a
       side: a one-cell study found larger instances worse, because the kit scales
       the junction capacitances with the area too, and the sinks' ratio mismatch
       gave most of the cell's phase sigma. Met in the run at f912c4f: 1.72 degrees
       worst of 40.
   * - T3
     - The S1 pull-down carried supply ripple onto the sink gates, and with a low
       high-pass corner 10 mV at 10 MHz modulated the sink by about 5 percent at
       slow_hot.
     - serious
     - The gate's high-pass corner at 300 MHz or more, and a buffer row for 10 MHz
       ripple.
     - The row ``outbuf_psrr_10mhz`` (at least 36 dB) at every corner, and the gate
       corner in the sizing script's buffer table. A first-order 300 MHz corner gives
       only 30 dB at 10 MHz at the gate itself. The pins read 44.0 to 44.9 dB in the
       run at f912c4f.

Budget lines
------------

Some lines of the plan's error budget have no locked row of their own. Those with a run
so far are listed here.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Budget line
     - Budget
     - Covered by
   * - VGA phase change over its used control range at 3 GHz
     - 1.0 degree
     - The ``vga`` bench at every corner prints the I/Q phase at 1, 2 and 3 GHz at the
       control's centre and at plus and minus 8 dB, and the row ``vga_phase_error``
       (network and VGA together, at most 1.5 degrees) holds it. On the sign-off run at
       78141aa the lead at 3 GHz moves by at most 0.45 degrees from the centre
       (rc_low_slow), and by 0.90 degrees between plus and minus 8 dB. The row reads
       0.49 degrees at the worst corner and 1.42 degrees worst of 40 samples, where
       capacitance mismatch on the VGA nodes dominates.
   * - Output followers and VGA-node loads, worst of 40 samples
     - 0.5 degrees
     - The row ``outbuf_phase_error_mc`` holds network, VGAs and followers together to
       2.0 degrees over 40 samples. With the first drawn buffer (``signoff run`` at
       3012279) it read 1.75 degrees worst, against 1.42 degrees for network and VGAs
       alone in the ``vga`` bench. The redrawn buffer's row had not finished when this
       was written.
