Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the logic's sequences and
the run time of the longest bench. Each finding below was fixed in the plan, and each names the
bench or make target that covers it. A second reading of the plan added C1 and C2. Where the
covering run belongs to later work, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The calibration sign was undefined. A current sourced into MIC lowers the diode current, so
       the band current is inverted at DC, and with the rule "above the mean, lower the code" the
       search runs to code 63 at tt and to 0 at fast_hot.
     - blocking
     - The sign is fixed end to end: tone high sinks current from MIC, raises the input diode
       current and so the band current at DC. The FSM clears the trial bit on a high comparator
       in the first pass.
     - ``calibrate`` at tt and fast_hot, which must end on opposite sides of code 32; ``logic_tb``
       with targets on both sides of 32 and near both ends.
   * - R2
     - A search that reads only a sign ends at the largest code below the target, so the
       quantisation error is a whole code (2.1 % at slow_cold), and the budget reaches 5.1 to 5.9 %.
     - serious
     - A half unit in ``abc_dac``, set from the final sum c1 + c2 + 1, and a base of 32 units.
     - ``calibrate`` (``fc_cal`` at every corner); ``logic_tb``, which checks each setting
       against the model's target within half a code.
   * - R3
     - A comparator path offset of 1 mV is about 3 % of the mean at 0 C and moves fc by up to 3 %
       at 3 sigma, which ``fc_cal`` cannot see because it runs without mismatch.
     - serious
     - Two passes, the second with tone and decision inverted, so the offset cancels. Input pair
       of 100 um2 or more, tone set for a band swing of 0.4 to 0.6 of the mean.
     - ``make calibrate-mismatch`` (all 30 samples at slow_cold and the first 7 at fast_hot run,
       recorded in Corner closure, section Calibration in mismatch, the rest listed); ``logic_tb``
       sweeps the comparison's offset.
   * - R4
     - The stability row could not hold as first worded: the resonator loop has 12 to 18 degrees
       of margin by design, and the rectifier's loop gain moves thirtyfold with the signal.
     - serious
     - ``loops`` measures each feedback amplifier at its operating points and leaves the
       resonator out, whose damping the ``q`` row bounds.
     - ``loops`` at every corner, one figure per loop.
   * - R5
     - The rows that must hold extracted (``q``, ``dr``) would pass on the schematic in a
       configuration of kind models.
     - serious
     - The undrawn core stands in ``signoff/pending`` until its layout is simulated.
     - ``signoff/pending``; later the analog configuration of ``abc_filter``.
   * - R6
     - With 20 pF state capacitors the dynamic range at slow_cold is 44 to 46 dB against 45 dB.
     - blocking
     - 30 pF per state capacitor, and a capacitor on the DAC reference gate.
     - ``dr`` at every corner.
   * - R7
     - A sound near fc during calibration acts as comparator offset, and at 0.4 of the tone it
       flips the MSB.
     - serious
     - Opposite moves of the two passes under a steady sound, and a repeat when the codes differ
       by more than 2, at most twice.
     - ``make sound-case``, calibrate at tt with a tone at fc 20 dB below the calibration tone,
       recorded in Corner closure, section Steady tone during calibration; ``logic_tb`` sweeps a
       steady sound at a quarter of the band mean from 0 to 1 kHz above the tone.
   * - R8
     - IENV holds the envelope of the calibration tone after DONE, so every reset is a false wake.
     - serious
     - ``hold`` makes the peak detector forget the tone while ``cal_en`` is high and after it
       (32 tone periods since A4, a reset to the quiet level since B1, through ``xme`` as a
       diode since E1).
     - ``calibrate`` prints ``ienv_after_done_na``, the peak of IENV from DONE to DONE + 10 ms
       (A4 found that the first figure, read 0.1 ms after DONE, missed a later rise).
   * - R9
     - ``reach_high`` cannot fail at slow_cold, and at fast_hot fc(61) has little margin and no
       mismatch run.
     - serious
     - The project's row ``reach_high_hot``: 30 samples at fast_hot.
     - ``reach`` at fast_hot, 30 samples.
   * - R10
     - An IREF model of 50 nA with 100 MOhm from VDD feeds 64 nA, which moves the typical code
       from 24 to 10 and fails ``reach_low``.
     - blocking
     - Every bench uses one IREF model: 50 nA with 10 GOhm in parallel.
     - Every bench; ``calibrate`` prints the code at tt.
   * - R11
     - A class-B rectifier of an NMOS and a PMOS follower has a dead zone of about 1.5 V at ss,
       0 C, the whole supply.
     - blocking
     - Single-polarity half-wave cells, summed by mirrors.
     - ``envelope`` at slow_cold.
   * - R12
     - Q sigma left out the translinear loops; with 20 um2 loop devices it reaches 6 to 9 %.
     - serious
     - Loop devices of 100 um2 or more in the core.
     - ``q_sigma``, 30 samples at slow_cold.
   * - R13
     - The gain peak of a Q = 4 low-pass lies 1.6 % below fc, not 3.1 %.
     - minor
     - Corrected.
     - None needed.
   * - C1
     - A steady sound 43 Hz above the tone, at a quarter of the band mean, turns by 180 degrees
       between corresponding bits of the two passes (48 tone periods apart). Pass 2 then sees tone
       and sound inverted and repeats the error of pass 1; c1 equals c2, DONE rises, and fc is
       about 7 % off.
     - serious
     - The two passes share each bit's 16 tone periods, 8 each, in an order that turns with
       every bit (a b, b a, a b), so corresponding reads of the passes lie 8 periods apart and a
       sound near the tone cancels between them. Taking the passes in a fixed order bit by bit
       had moved the blind spot to 205 to 285 Hz. The sequence keeps its length.
     - ``logic_tb`` (the 43 Hz case at four phases within 5 %, and a sweep of 0 to 1 kHz off the
       tone whose fraction within 5 % has a bar); ``make sound-case-analytic``.
   * - C2
     - With ``cal_en`` low the unpowered comparator would leave ``cmp`` floating into an
       always-on standard-cell input, which can then draw microamps that ``power_uw`` does not see.
     - serious
     - ``cmp`` is a static output on VDD, held low while ``cal_en`` is low.
       ``calibrate`` loads ``cmp`` with a sky130_fd_sc_hd__buf_1 on VDD, whose current is part of
       ``power_uw``.
     - ``calibrate`` (``power``).

In the ``signoff run`` of commit 73d7a81 in ``.ci/run`` (2026-12-21, extracted filter core,
other blocks as schematics) the covering benches gave: R1, codes 24 and 34 plus the half unit at
tt and fast_hot; R2 and R6, ``fc_cal`` within -0.72 % and ``dr`` at least 46.13 dB at every
corner; R4 and R11, phase margins of at least 61 degrees at every corner and ``envelope`` met at
slow_cold; R8, a peak IENV of at most 0.082 nA from DONE to DONE + 10 ms; R9, fc(61) of at least
4997 Hz over 30 samples at fast_hot; R10, code 24 at tt; R12, Q sigma of 3.15 % at slow_cold; R1,
R2, R3 and C1 in ``logic_tb``, no failure, an offset of 0.48 of the mean tolerated and 41 of 44
steady-sound cases within 5 %. A1's rows of the comparison's offset were missed in 2 of 30
samples at slow_cold (worst 4.00 %) and in 4 of 30 at fast_hot (worst 5.63 %), and are listed.
R3 is also covered by ``make calibrate-mismatch`` and R7 by ``make sound-case``, whose runs are
recorded in Corner closure.

Review of the circuit as first built
------------------------------------

The first whole channel changed the plan in four places: the filter core is NMOS with its bodies
at VSS instead of PMOS with wells tied to the sources, because the kit's PMOS leaves weak
inversion at the core's currents; the class-A PMOS diode at MIC hands a half-size current copy to
the filter's own NMOS log compressor, so ``vin`` is a current; the tone pair takes its reference
from the input block's ``ibias``; and the damping leg is 0.3 of the time-constant current (10:3
units) to offset the core's parasitic phase. That circuit and these changes were reviewed from
the specification, the plan and the netlists, and each failing case was checked with simulations
of the netlists (schematic, fixed seeds) and with the behavioural calibration bench. The findings
A1 to A6 below are that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The comparison's offset, referred to the band mean, exceeded the tone's response at the
       strobe (0.05 to 0.2 of the mean), because band_b and the mean copy passed about ten
       subthreshold pairs of 8 to 32 um2: sigma 9.8 % statically at slow_cold (30 samples, -16.5
       to +25 %), and about 22 % with the tone running in two of seven calibrate samples, where a
       pass ran to a rail and DONE rose with codes 13 and 32.
     - blocking
     - A 6-bit reference trim of unit diodes beside the mean's diode load, with the same array on
       band_b (upper half on) so that both inputs see the same load and kickback. The logic
       strobes at phases 2 and 6 of every tone period, steps the trim when both reads agree (the
       step doubling up to 8 units while the moves keep one direction) in SETTLE and SEARCH, and
       lets a period vote only when its two reads disagree, so the decision takes the sign of the
       band's deviation at the strobe whatever the static offset. A 20/1 input pair and a NOR
       latch behind equal inverters. The tone pair was raised to a band swing of 0.45 to 0.50 of
       the mean.
     - ``offset`` (rows ``cmp_offset_slow`` and ``cmp_offset_hot``, 30 samples, and
       ``cmp_offset_tt``, which the planted comparator fault fails); ``make sound-case`` with
       ``+offset``; ``make calibrate-mismatch``. The rows at slow_cold and fast_hot are not met in
       every sample and stand in ``signoff/pending``.
   * - A2
     - In silence the rectifier passed the mismatch of its band and mean copies, which lay outside
       the mean tracker's loop, to the peak detector. Over 30 samples IENV read 0.004 to 4.8 nA at
       slow_cold and 0.17 to 5.2 nA at fast_hot, against 0.76 and 0.88 nA for the weak tone.
     - serious
     - One band copy against one reference copy, with the sign decided at a single node by a
       steering device, and a balance loop that sets the reference from small copies of the two
       half waves, so the copies' mismatch lies inside the loop.
     - ``silence``, 30 samples at slow_cold and at fast_hot (rows ``ienv_silence_slow`` and
       ``ienv_silence_hot``, each at half of the envelope bench's weak-tone IENV at that corner);
       ``loops`` measures the balance loop.
   * - A3
     - At the 3 % THD point (58 to 61 nA at MIC against a 60 nA class-A current) the MIC diode
       nearly cut off, so its pole fell to about 0.5 fc at the trough, and the output expander
       (W/L 0.35 at 22 nA) compressed out of weak inversion. dr had 1.04 dB of margin at
       slow_cold.
     - serious
     - A class-A current of 120 nA with 30 nA taken back at ``vin``, so that ``vin`` keeps its
       quiescent 30 nA and headroom beyond the diode's trough, and a tone pair of 6 units. The
       expander is still out of weak inversion: four attempts, recorded in the design notes,
       found no raised source node whose noise and power pay for its 0.5 dB, and it stands in
       ``signoff/pending``.
     - ``dr`` at every corner, which prints ``mic_pole_over_fc`` from an .op with the trough's
       current at MIC and ``dr_db``.
   * - A4
     - IENV rose to 0.49 nA 2.3 ms after DONE at tt, a false wake, because the band and its mean
       copy step when the tone pair and the comparator loads switch off and the mean tracker was
       still settling when ``hold`` released the peak detector 2 ms later.
       ``ienv_done_na``, read 0.1 ms after DONE, showed 0.004 nA.
     - serious
     - ``hold`` stays high for 32 tone periods (7.8 ms) after ``cal_en`` falls. B1 later found
       that the figure came from the release of ``hold`` itself.
     - ``calibrate`` prints ``ienv_after_done_na``, the peak from DONE to DONE + 10 ms, held by
       the rows ``ienv_after_done_tt``, ``_slow`` and ``_hot``; ``envelope`` prints the same
       release from its operating point (``ienv_release_peak_na``).
   * - A5
     - fc and Q were read from the voltage of ``band_a``, whose node pole adds phase: fc read
       0.4 % low at code 23 and 0.6 % low at code 61.
     - minor
     - ``ac``, ``reach`` and ``calibrate`` take the band current as ``band_a``'s voltage over the
       node's own impedance, both from .ac on one sweep. The same change found that ``reach``
       had measured code 63 in place of 61.
     - The tests of the conversion (``test_node_current_*``); ``ac``, ``reach`` and
       ``calibrate``.
   * - A6
     - The transient of ``calibrate`` placed the logic's buffers before the channel and its .ac
       did not, so in a mismatch run the .ac measured another chip: one extra buffer before the
       channel moved fc at a fixed code by up to 20 % at slow_cold.
     - serious
     - Both decks list the same standard cells in one order, with the logic's outputs held by
       sources at the levels found in place of d_cosim for the .ac.
     - ``test_calibrate_decks_list_the_same_instances_in_the_same_order``; ``make
       calibrate-mismatch``.

Review of the corner closure
----------------------------

Closing A1 to A6 changed the architecture in five places. The comparison's reference is trimmed
by the logic, which strobes the comparator twice per tone period and has a six-bit trim output.
The rectifier compares one band copy with one reference that a balance loop of its own sets, and
no longer takes the comparator's mean copy. The class-A input sinks 120 nA and takes 30 nA back at
``vin``. The output expander is a leaf of its own (``abc_filter_output``), so that the drawn core
holds the log-domain core alone. ``hold`` stays high for 32 tone periods after ``cal_en`` falls.
The search against a steady sound (C1) changed too: the two passes share each bit, eight tone
periods each, in an order that turns with every bit.

These changes were reviewed from the specification, the plan and the netlists, by working cases
through them and with held-out simulations (the extracted core, fixed seeds, 30 samples where a
mismatch figure was shown) and runs of the logic in the behavioural bench. The review found the
items below. It also worked through the balance loop's margin at ss, 1.95 V, 0 C with two
capacitor units (55.2 degrees), the loop's settling after ``cal_en`` falls, the silence rows over
30 samples, the vote rule against offsets up to 0.46 of the mean and comparator noise of 1 to 2 %
of the mean, the trim's range (0.69 to 1.90 times the mean) and step, and reset during and after
calibration, and found them sound. The class-A input and the expander's leaf were read, not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - IENV after DONE came from the release of ``hold``, not from anything that settles during
       it: ``hold`` pulled the peak detector to VSS, and on release it overshot to 2 to 3.6 times
       its quiet level (0.161 nA at fast_hot against 0.072 nA quiet). In 30 samples of a
       release deck it exceeded ``ienv_after_done_hot`` in 15 at fast_hot (worst 0.226 nA) and
       ``ienv_after_done_slow`` in 6 at slow_cold. calibrate runs without mismatch, so CI could
       not see it.
     - serious
     - ``hold`` switched on a sink of about 0.25 nA on the detector's capacitor while its loop
       stayed closed, so the detector settled at its quiet level during the hold and was released
       without a step. E1 replaced the sink by a diode reset.
     - ``release``, 30 samples at slow_cold and at fast_hot (rows ``ienv_release_slow`` and
       ``ienv_release_hot``); ``calibrate`` (``ienv_after_done_*``).
   * - B2
     - calibrate costs about 40 CPU-seconds per simulated millisecond of the strobed search and
       was killed after 40 minutes, so a run that repeats its pass pair (about 60 minutes with
       one repeat, 80 with two) would time out instead of giving a figure, in
       ``make calibrate-mismatch`` and ``make sound-case`` above all.
     - serious
     - The transient's time-out is 120 minutes and the bench's 130. Three attempts to cut the
       time points (trtol, bypass, a longer step) moved the figures and were dropped.
     - ``calibrate``; the design notes hold the attempts, and ``signoff/pending`` the CI time.
   * - B3
     - The passes sharing each bit in turning order fixed the 43 Hz case but missed 5 % in
       more cases across a sound at 0.25 of the mean swept from -400 to +400 Hz (10 Hz steps,
       4 phases, analytic bench): 64, 35 and 42 of 324 at targets 10, 23.3 and 42 (worst about
       10 %), against 40, 20 and 17 for the two passes one after the other. Corresponding slots
       lie 8 tone periods apart, so a sound about 256 Hz off the tone is in antiphase between
       them and pushes both passes the same way.
     - serious
     - Not fixed in this version. Freezing the trim in the periods that do not vote, and fewer
       votes per slot, made the sweep no better (design notes). The trim's reversal fix (B4)
       brought target 42 to 37 misses.
     - ``logic_tb`` (the sweep of 0 to 1 kHz, 41 of 44 within 5 %, each miss listed);
       ``make sound-case-analytic``.
   * - B4
     - The trim reversed with the step of the previous run: after several moves one way, the
       first move the other way stepped by up to 8 units.
     - minor
     - The step restarts at 1 on every reversal.
     - ``logic_tb``.
   * - B5
     - A calibration that failed ended mid-scale with DONE high: with ``cmp`` stuck no period
       votes, and after two repeats the setting was code 32; with an offset beyond
       the trim's range (0.6 of the mean at target 60 in the model) it ended 22 % off. The MCU
       is told that only 0 or 63 at DONE means that the target was out of reach.
     - minor
     - The search ends at code 0 with DONE when the passes end at 0 and 63, which a comparison that
       never votes leaves, or when the trim ends at a rail. A single silent bit is not a failure,
       because a trial on the zero crossing can go without votes. This rule was replaced after
       the sign-off run of efef865 by the one of D1 and D2.
     - ``logic_tb``.
   * - B6
     - The balance loop does not balance the two half waves: the positive copy is about 1/76 of
       its diode and the negative copy 1/8, so with the calibration tone at fast_hot the
       rectifier's reference sat 23 % below the mean, and the rectifier acts as an offset
       half-wave rectifier.
     - minor
     - None in this version. No row fails from it (t90 at most 1.66 ms, the weak tone's IENV
       settles within 3 ms), and matching the copies raises the loop's positive-path gain four-
       to ninefold, which needs the balance loop closed again at every corner and crossing.
     - ``envelope`` and ``loops``.

Review of the late fixes
------------------------

The fixes of B1, B4 and B5 and a reset synchroniser (two flops on the gated clock, asynchronous
assertion, synchronous release) were reviewed in the same way, with held-out runs of the logic
around the channel model and decks built on the release bench. A loud calibration tone (8.3 to
8.6 nA of IENV) was forgotten within the hold at slow_cold and fast_hot (0.016 and 0.083 nA over
the 10 ms after ``hold`` fell, against 0.0783 and 0.1743 nA), reset pulses of 0.5 ns to 30 us after
DONE restarted the calibration with the gate closed, and a trim that overshot to its rail on the
way recovered with the right code. A sound present when ``hold`` falls, the hold switch's leakage
at fast_hot and mismatch were not run. The items below were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A comparison driven by noise still ends mid-scale with DONE high. With ``cmp`` drawn at
       random at every strobe (fixed seeds 1 to 12, target 24.13), 11 of 12 runs ended at codes
       20 to 61 (fc -6.95 to +62.2 %), because random reads disagree within a period about half
       the time and so do vote, and the passes never end at exactly 0 and 63.
     - serious
     - Fixed after the sign-off run of efef865. A bit whose trial is several codes from the
       target votes in each of its 6 periods one way, so each pass of a working round has a bit
       whose tally, counted with its last period, reaches 5; every case of ``logic_tb`` that
       calibrates had one (5 or 6 in each pass), and the noise cases had 0 to 5. The search now
       ends at code 0 when a pass of its last round has no such bit. Ending at code 0 when the
       passes are still more than 2 codes apart after the last repeat was tried and dropped: a
       steady sound at the tone left the passes up to 8 codes apart in 5 sound cases that their
       mean set within 1.9 %, and the sound sweep fell from 41 to 36 of 44.
     - ``logic_tb``, its noise cases (12 fixed seeds; 12 end at code 0, against 0 of 12 with the
       rule of efef865); the other cases give the same codes, halves and DONE times as before.
   * - D2
     - A calibration that converged is declared failed when the trim finishes at a rail: at target
       24.13 offsets of -0.458 and +0.475 of the mean ended at code 0 (fc -40.8 %), where the same
       logic without the rail test ended within half a code. The offsets tolerated shrink from
       about 0.48 to 0.44 to 0.48 of the mean, far out in the offset's spread.
     - minor
     - Fixed after the sign-off run of efef865: a trim failure is flagged only when a move of the
       last bit was cut short by the rail. At target 24.13 the model now calibrates within half a
       code for offsets up to 0.48 of the mean of either sign (up to 0.45 before), and ends at
       code 0 from 0.49.
     - ``logic_tb`` (the offset sweep, now with steps at 0.44, 0.46 and 0.48, states 0.48) and
       its ``offset_beyond_trim`` cases.


Review of fast transients and the bank
--------------------------------------

The plan for fast, converged clocked transients and for a bank of two channels sharing one FSM
was reviewed by reading the specification, the plan, the netlists, the FSM, the benches and the
design notes, and by recomputing the simulation budget from measured decks. V1 and V3 belong to
the bank. Its calibrate takes more CPU than its budget, so the bank runs outside CI
(``closure/bank.toml``) and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bank draws more than 1.5 uW as first planned: from the leaves as built, channel B adds
       300 to 320 nA at tt after DONE, about 196 nA of it not scaling with the DAC unit, so the
       bank would draw 1.59 to 1.62 uW.
     - serious
     - A table of every block's current at tt after DONE from the settled end of a transient, a
       named give-back of at least 100 nA, and a project row of 3.0 uW for the bank if three
       recorded attempts show 1.5 uW out of reach.
     - ``make bank-calibrate``: the blocks bench prints every block's current at tt after DONE
       from the end of a transient, and the bank's calibrate prints its power (rows bank_power at
       3.0 uW and the stretch bank_power_aim at 1.5 uW). The design notes keep the table and the
       three attempts: the mean copy switched off with hold (24 nA a channel, built), channel B's
       band at half and its input copy at a quarter (both failed dr of channel B at slow_cold).
   * - V2
     - A finer trim unit alone cannot hold 3 % of the mean in every sample: the residual was the
       trim's last steps plus the mean copy's ripple in quadrature, and the worst fast_hot sample
       held about 3.9 % of trim residual.
     - serious
     - The trim unit is 1/136 of the mean load at mid trim (0.74 %), each binary group one
       instance of its unit with m = k and mult = k, so that the trim stays binary at the
       corners; the mean copy has a pole of its own, which takes its ripple from about 1.3 % to
       below 0.06 %; the preamplifier's bias copies take the mean's gate only, so that its tail no
       longer follows the band and the reference node swings 2.6 times less; the trim's step is
       capped at 8 units (about 6 % of the mean). The offset bench cancels the tone's own
       quadrature difference while the trim centres.
     - ``offset`` (rows cmp_offset_slow, cmp_offset_hot and cmp_offset_tt, which also print the
       reference's ripple), ``ripple`` (row mean_ripple at every corner, read on the comparator's
       own mean load) and ``groups`` (row group_match at every corner).
   * - V3
     - The bank's DONE budget fails on the plan's own sequence: 3,587 clocks (109.5 ms) without a
       repeat and 251 ms with two repeats in each channel.
     - serious
     - B's settling overlapped with A's search, B's search started from A's code with 4 bits,
       and a calibrate window that holds two repeats in each channel.
     - ``bank_logic_tb`` in ``signoff/bank.toml`` (rows bank_logic_bench and bank_logic_reset):
       DONE at 78.22 ms without a repeat and 187.59 ms with two in each channel, a steady sound
       during B's search, B's target more than 8 codes from A's, a target out of reach in one
       channel, reset in either search and after DONE, and a stopped clock. The bank's calibrate
       at tt (``make bank-calibrate``) stops at DONE and holds 230 ms, the longest sequence with B's
       fall-back and two repeats in each channel.
   * - V4
     - The NMOS-input StrongARM resolved in 0.94 to 1.54 us in weak inversion, so the benches
       forced about 70 time points after every strobe and the decisions moved with trtol and
       device bypass.
     - serious
     - A preamplifier enabled by ``cal_en`` with low-threshold PMOS inputs and low-threshold
       diode loads, whose outputs put a low-threshold StrongARM in strong inversion at
       slow_cold; the strobe grid is gone.
     - ``comparator`` (row cmp_resolve at every corner, the resolution time for plus and minus
       1 % of the mean).
   * - V5
     - The CI budget did not add up: calibrate cost 14.4 CPU-s per simulated ms at the best
       settings measured, and the offset rows 61 transients of about 420 s.
     - blocking
     - CLK enters d_cosim as a digital clock, the DAC's and the trim's binary groups are one
       instance each, strobes fall on tone edges and run only while their reads are used, the
       offset bench takes 27.5 tone periods after a 5.5-period null transient, and the clocked
       benches run at numerics that ``make convergence`` holds to the reference (reltol 1e-4 and
       trtol 1: looser settings let the step control skip the StrongARM's integration).
     - ``.ci/run`` prints the time and CPU of the whole check (32.7 minutes and 13,661 s in the
       run of 67b26b8); ``make convergence``. The budget is not met and stands in
       ``signoff/pending`` (key ``ci_time``).


Review of the peak detector in hold and of the calibration claims
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - hold's sink ran through the follower: 7 to 21 degrees with hold high, 42 in silence at
       slow_cold.
     - serious
     - hold makes ``xme`` a diode on ``vp``; half the release current.
     - ``loops`` points h1 and s1 (row stability).
   * - E2
     - The documents implied that fc holds over supply and temperature, and gave no level for the
       cancelled sound.
     - minor
     - Both stated.
     - Datasheet, Calibration; README.
