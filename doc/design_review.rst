=====================
ALARS design review
=====================

1 Review
========

The findings are those of the design review of the ALARS plan, whose opening section
says that three reviewers with no part in the plan read the specification and the plan
and worked by reading and hand calculation, with no circuit simulated; this project did
not take part in that review. The table below lists each finding with the
failing case, its severity, the fix taken into the plan and the test or run that covers
it. "Pending" means that the test belongs to a part not built yet, and the item stands
in signoff/pending.

2 Findings
==========

The findings of the first review are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - tt, amplifier offset of +36 LSB, both inputs on the one inn pad: the shared
       500 ohm drops out of the noise gain, so the stored offset is 1.8 % large and
       leaves 0.65 LSB on every code
     - serious
     - each input reaches inn through its own on-chip 500 ohm in calibration
     - diffamp_offset prints cal_ratio_err_pct for every mismatch sample (own row,
       within 0.2 %)
   * - DR-2
     - ff_hot, vamp at 0.075 V: NMOS output devices leave saturation
     - serious
     - output NMOS sized for Vdsat under 0.1 V at ff_hot
     - amp_transfer prints sub_nonlin_lsb and buf_nonlin_lsb over 0.075 to 1.125 V at
       every corner (own rows)
   * - DR-3
     - ss_cold, vccd 1.62 V: a 1.8 V transmission gate has a dead band near 0.85 V
     - serious
     - S/H and mux switches are g5v0d10v5 gates driven from vdda by alars_level_up
     - sh_track prints track_error_lsb over 0.075 to 1.125 V at every corner (own row)
   * - DR-4
     - half-LSB ladder stage puts zero input at code 511, so a -64 LSB offset clamps
     - serious
     - the controller reports raw = r + 1
     - the controller's logic check calibrates on -64, 0, +64 and +/-65 LSB; the
       converter prints the stored offset
   * - DR-5
     - en high as rst_n is released at ss_cold: calibration starts before the bias
     - serious
     - no calibration before 12 cycles after rst_n release
     - every converter run starts from a supply ramp with rst_n and en released
       together (first_code)
   * - DR-6
     - en falls with valid or cal_busy high, which then stay high
     - serious
     - idle forces valid and cal_busy low and keeps code, offset and cal_overflow
     - the controller's logic check drops en in cycle 0, mid-calibration and for
       exactly 2 cycles
   * - DR-7
     - the power run with the synthesised controller on transistors over 70 cycles
       takes past 30 minutes
     - serious
     - the chain with d_cosim over one conversion plus the controller alone on
       transistors over 14 cycles
     - power prints its device count and time points
   * - DR-8
     - a fault on a converter row reruns 24 long runs; CI does not fit 30 minutes
     - serious
     - CPU table in the plan, converter runs under 2 minutes, faults on short benches
     - the README records the wall time and run count of the sign-off run
   * - DR-9
     - ss_cold, ladder PMOS at Vsg = 1.2 V: switch resistance moves the MSB step
     - serious
     - Ron_P + Ron_N under R/300 on the MSB legs
     - ladder_dc prints dnl_msb_lsb and inl_lsb at every corner (own rows)
   * - DR-10
     - SNDR total was 54.8 dB and the ladder kT/C share was too small
     - minor
     - shares re-split to 55.9 dB, 0.3 pF of MIM at vdac
     - the model bench prints sndr_db with the noise shares of the noise bench at
       each corner; 55.86 dB at ff_hot (run L), met at every corner in run J
   * - DR-11
     - offset budget stated wrongly in sigma
     - minor
     - corrected to 13.3 LSB sigma, 64 LSB is 4.8 sigma
     - diffamp_offset and comparator_offset, 20 samples at each corner
   * - DR-12
     - ladder termination unstated
     - minor
     - termination to ground
     - ladder_dc prints code0_lsb and code1023_lsb (0.5 and 1023.5 LSB)
   * - DR-13
     - a 1 kHz sine at 20 kS/s repeats every 20 samples
     - minor
     - 4096 samples of a 205/4096 x 20 kHz sine
     - tests/test_spectrum.py: an ideal 10-bit quantiser of the coherent sine, a known
       distortion case and garbled records
   * - DR-14
     - the mux switched on the hold edge disturbs the fourth calibration sample
     - minor
     - the mux returns to sense on the rising edge that starts the fourth
       calibration conversion's cycle 3, with the hold open and the comparator in
       reset (R3-7 replaces the first fix, half a cycle later)
     - the converter prints the four calibration codes; the controller's logic
       check holds the release edge
   * - DR-15
     - level shifter at vccd 1.62 V with vdda 3.6 V is outside the corners
     - minor
     - checked at the crossings
     - make crossings runs every block bench there (doc/crossings.md, R3-12)
   * - DR-16
     - an en low pulse under 2 cycles can be missed
     - minor
     - minimum low time of 2 cycles
     - the controller's logic check
   * - DR-17
     - settling and droop shares were inconsistent
     - minor
     - settling to 0.05 LSB, 5 pA of leakage at 105 C
     - sh_droop and sh_track
   * - DR-18
     - ladder unit area was conservative
     - minor
     - about 1000 um2 per unit
     - model_inl, 20 ladder mismatch samples at each corner: INL 0.45 LSB at most (run J)

3 Second review
===============

A second reading of the plan and the specification gave the cases below. Each was
checked with the shortest simulation that could show it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - the comparator's offset follows the input level (0.225 to 0.975 V), but it is
       calibrated at 0.6 V only, which leaves a gain and linearity error that no
       budget holds
     - serious
     - the comparator tail current is set from alars_bias (1 uA at first, 2 uA
       since R3-6 and 2.4 uA since the crossings), so the pair's overdrive varies
       little with level; measured span at most 0.17 LSB and bow at
       most 0.04 LSB over 20 samples at each corner (run A of the README)
     - comparator_offset finds the threshold at 0.225, 0.6 and 0.975 V in every
       mismatch sample and prints level_span_lsb and level_bow_lsb (own rows)
   * - R2-2
     - no bench gives the model the chain's distortion, so a cubic error of 2 LSB
       at the ends passes the eight-point rows while the true SNDR is near 51 dB
     - serious
     - the model takes the transfer curves of the subtractor, the hold and the
       buffer from transistor sweeps at each corner
     - the model bench sweeps the subtractor and buffer curves and runs sh_track at
       its own corner, and the model interpolates the curves (run J)
   * - R2-3
     - enabled once at power-up, then converting as the temperature moves, with the
       offset stored at the first temperature
     - serious
     - the datasheet asks for en after a change of supply or temperature
     - none, as each bench calibrates at its corner

4 Review of the first release
=============================

The findings below are those of "Design review of the ALARS plan", section "Review of the
first release and of the plan's changes", which reviewers outside this project made by
reading the first release's netlists and benches and by running its chain. R3-1 to R3-6
carry that document's numbers, and R3-7 onward number its minor findings in the order it
lists them. The runs named in the last column are those of the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - the power chain stops 76 cycles after release, so the average over the
       conversion after the first valid code (318.8 to 368.8 us) was cut at
       331.7 us without a warning
     - serious
     - the power chain runs 88 cycles; the bench exits with an error when its
       window passes the last time point, and prints the reference load as vref_uw
     - power: window 318.76 to 368.76 us in a transient to 381.67 us, 215.35 uW
       at tt, with the reference load printed apart as vref_uw, 32.58 uW (run G);
       tests/test_power_window.py holds the window check
   * - R3-2
     - no chain run had mismatch, so calibration never met a real offset
     - serious
     - chain_mismatch, a command bench: per mismatch sample one run from enable
       that calibrates once and converts 192, 512 and 832; own row chain_cal_error
       (1.5 LSB, 5 samples at each corner; the first two draws put only -0.1
       and -5.0 LSB at vsh at tt)
     - in run G the 15 samples stored offsets from -20 to +9 LSB, and every
       calibrated error was 0 or 0.5 LSB; tests/test_readout.py holds the fit
   * - R3-3
     - with the start-up device's gate slipped onto nb the bias still started in
       10 to 31 us, from the displacement current of the 1 us supply ramp
     - serious
     - bias_startup starts from a 1 ms supply ramp, and from the supply already up
       with nb at 0 and pb at vdda by .ic; a copy that never reaches 1 uA reads as
       never started
     - good bias started in 0.48, 0.55 and 0.38 us at tt, ss_cold and ff_hot, from
       the zero-current state and within the ramp; the fault bias_startup_gate now
       reads 1201, 1201 and 339 us at tt, ss_cold and ff_hot and is caught at every corner (run G)
   * - R3-4
     - no row held the offsets that calibration absorbs; the subtractor alone had
       about 17 LSB sigma at ss_cold against a 12 LSB share
     - serious
     - diffamp_offset prints the offset at vsh; own rows front_offset_sigma
       (12.4 LSB) and comparator_offset_sigma (5 LSB), 20 samples at each corner.
       The op-amp's input pair is twice as wide and its folding sinks and load
       mirror longer
     - offset_amp sigma before: 13.6, 15.7 and 13.1 LSB at tt, ss_cold and ff_hot
       (20 samples, first release). After: front end at vsh 8.48, 9.17 and 8.15 LSB; comparator
       4.51, 4.27 and 4.99 LSB (run G); 60 samples at ff_hot gave 4.53 LSB
       (README section 2)
   * - R3-5
     - every setting sits at a code centre, so an analog error under 0.5 LSB reads
       as 0; the stored offset printed for a clamped code was raw less the clamped
       code
     - serious
     - the converter prints the held level and the ladder level at each bit-0
       decision, the analog error and the linearity of each setting, and the stored
       offset by the controller's own rule
     - converter prints analog_error_lsb and analog_linearity_lsb for every setting
       (run G): analog_error_lsb 0.90, 0.23 and 1.53 LSB and analog_linearity_lsb
       0.023, 0.010 and 0.068 LSB at tt, ss_cold and ff_hot. The analog error
       carries the comparator's own offset, which vsh less vdac leaves out and the
       stored offset holds (note "converter: the analog position carries the
       comparator's own offset"); tests/test_readout.py
   * - R3-6
     - .noise on the schematic gave 0.43 to 0.59 LSB rms besides quantisation
       against a 0.33 LSB share: the subtractor as held 0.37 LSB and the buffer at
       vsh 0.29 LSB at tt, with the bias generator behind much of both
     - serious
     - every op-amp's mirror gates sit behind a 1 Mohm and 2 pF filter; a 230 kohm
       resistor between track switch and hold capacitor; a 20 kohm and 2 pF filter
       after the buffer, outside its loop; the comparator's tail at 2.4 uA with about 12 fF of
       pmos gate on each of p and q; 0.6 pF on the ladder output
     - noise, a deck with own row noise_total (0.33 LSB) at every corner: 0.246, 0.193 and 0.324 LSB at tt, ss_cold and ff_hot (run
       G); at ff_hot the subtractor gives 0.230, kT/C 0.046, the buffer 0.071, the
       ladder 0.072 and the pair 0.200 LSB
   * - R3-7
     - the mux left calibration on the falling edge that starts the MSB decision
     - minor
     - the mux returns to sense on the rising edge that starts the fourth
       calibration conversion's cycle 3, a cycle after the hold opens, with the
       comparator in reset
     - the controller's logic check holds the edge; the planted fault
       raw_without_half_lsb is still caught by it (run G)
   * - R3-8
     - sh_droop, amp_transfer and diffamp_offset left vsh without the comparator;
       ladder_dc held the comparator in reset only; sh_track drove the hold from an
       ideal source
     - minor
     - the comparator loads vsh in all three; ladder_dc clocks its comparator and
       prints the kick on vdac; sh_track drives the hold from bridge, mux and
       subtractor
     - sh_track 0.0084, 0.0079 and 0.0132 LSB at tt, ss_cold and ff_hot; sh_droop
       0.063, 0.055 and 0.074 LSB at 105 C; ladder_dc kick_lsb 16.0, 10.7 and 23.1
       LSB, the largest departure of vdac while the comparator evaluates, with
       ladder_settling, timed from the edge that ends each evaluation, at most
       428 ns (run G)
   * - R3-9
     - ladder switches halved from the MSB down, a rule for current-mode ladders;
       in a voltage-mode R-2R every leg is 2R
     - minor
     - one switch pair on every leg, the series units 0.2 um longer to carry Ron/2
     - ladder_dc at ss_cold, first release: DNL of the MSB step -0.048 LSB, INL
       0.120 LSB, register 0 at 0.432 LSB; equal switches, extracted: DNL -0.005, +0.012 and -0.047 LSB, INL 0.039,
       0.035 and 0.043 LSB, register 0 at 0.5000, 0.4999 and 0.5004 LSB at tt,
       ss_cold and ff_hot (run G)
   * - R3-10
     - a layout fault must sit in a configuration of kind analog with a build key
     - minor
     - pair_drain_crossed, a crossed drain in the comparator's input pair, in
       signoff/alars_comparator.toml with fails = "lvs" and build = "make layout"
     - caught by LVS in run G
   * - R3-11
     - a fault in a circuit must move a model figure by more than the SNDR margin
     - minor
     - subtractor_narrow_resistors: the subtractor's resistors drawn at 0.35 um
       width; the margin at ff_hot was 1.86 dB and the fault read 53.13 dB there
       in `signoff sim`; caught on the sndr row in run J
   * - R3-12
     - the crossings lacked ff at 105 C with both supplies low
     - minor
     - make crossings runs the block benches and the converter at 192 and 832 at
       five crossings
     - doc/crossings.md, run H: every row met at the five crossings but
       model_agreement, which is not built. comparator_decision, judged there too,
       read 100.77 ns at ss_cold_vdda_high with the 2 uA tail and 90.6 ns with
       2.4 uA, and stays as the own row comparator_decision_vdda_high; the
       passives case of sh_track stands in signoff/pending as crossing_sh_track
   * - R3-13
     - the CPU table lacked the chain mismatch runs
     - minor
     - the README's CPU table counts every run of CI
     - README section 2, run G
   * - R3-14
     - on a fresh clone `make test` stopped with "No module named pytest",
       because only .ci/run installed it
     - minor
     - make builds build/venv with numpy and pytest for the tests and the command
       benches; .ci/run calls make test and make signoff
     - run G, on a clean clone with an empty HOME

5 Review of the second and third releases
=========================================

The findings below are those of "Design review of the ALARS plan", section on the review
of the second and third releases, R4-1 to R4-14, which reviewers outside this project made
by reading every view and by runs of their own. This project took part in none of it. The
fourth release takes R4-1 to R4-5, R4-7 and R4-14. R4-6, R4-12 and R4-13 belong to the
controller's work of the fifth release, and R4-8 to R4-11 to the redrawing of the core in
the sixth, so that each cell is drawn once after its circuit is settled; they stand in
signoff/pending. Run N is the clean-clone run of the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - the comparator's threshold bench drove inp through a plain 2 kohm and inn from a
       lumped 40 kohm and 0.6 pF, so the threshold read about 2 LSB high and the
       model's stored offset missed the transistors' by 2 to 3 LSB
     - serious
     - comparator_offset, ladder_dc and the noise bench's comparator take inp through
       alars_sample_hold_filter and 40 fF of wire, and inn from alars_ladder at the
       trial's register; the search moves inp only; the noise replica's tail comes
       from alars_bias; the converter prints the raw codes (code plus stored offset)
       of model and transistors
     - threshold at 0.6 V and tt 2.86 LSB with the old drive, 1.00 LSB with the chain
       drive on the old comparator (note "comparator_offset: threshold bench not
       driven as the chain drives it"); own row model_raw_agreement, run N
   * - R4-2
     - the comparator's tail followed the constant-gm current, 1.5, 2.3 and 3.7 uA at
       ss_cold, tt and ff_hot, so the decision was slowest where the current was
       least (120 ns in the slowest mismatch sample at ss_cold)
     - serious
     - the comparator's sink is a Vgs/R branch slaved to the bias loop plus a quarter
       unit of the loop current: 3.3, 3.6 and 4.1 uA (note "alars_bias: comparator
       current fell at cold")
     - own rows comparator_decision_samples (20 samples a corner) and
       comparator_decision_vdda_high (20 samples, ss_cold at 3.6 V), run N
   * - R4-3
     - comparator_offset_sigma 4.99 against 5 LSB and noise_total 0.324 against
       0.33 LSB, met only through the drawn wiring's capacitance
     - serious
     - the input pair doubled to w=24 a side (ABBAABBA), the integration capacitance
       a sized device of two units a side; every own row with a spread bounded by a
       goal at 0.8 of its limit; `make second-seeds` draws a second set of 20
     - goals in signoff/alars.toml, run N: every goal met but two, which stand
       pending. noise_total read 0.283 LSB at ff_hot against 0.264, since the other
       shares already add up to 0.256 LSB (note "alars_comparator: margins of release
       4"); comparator_offset_sigma read 4.48 LSB against 4 on the draw of run N, 3.13
       to 3.59 LSB on the draw before the power-down devices moved every draw
   * - R4-4
     - no power-down: 215 uW at tt and 376 uW at ff_hot with en low, and 17.5 uA from
       vref into the idle ladder
     - serious
     - pwr_on from the synchronised en; bias, op-amp mirrors and the ladder's half-LSB
       leg off with en low; the start-up wait restarts at each power-up; first code
       75 cycles after en
     - own rows standby_current and wake_first_code on the chain mismatch bench, which
       starts every sample from 8 cycles of power-down; reading energy printed by the
       power bench; bias_startup wakes a copy from power-down at every corner; run N
   * - R4-5
     - at ff_hot and vamp 0.073 V the output NMOS had Vds 72.9 mV against Vdsat
       73.8 mV and a loop gain of 497
     - serious
     - the analog range of vamp and vsh starts at 0.15 V (raw code 128), where xn6 has
       about 18 mV over 4 kT/q at 105 C; amp_transfer and sh_track sweep from there;
       the datasheet says which codes each stored offset reaches
     - benches/study/amp_headroom.sp (`make studies`); subtractor_linearity,
       buffer_linearity and sh_track_error, run N
   * - R4-6
     - comparator clock gated by a NOR with no gating check
     - serious
     - the kit's integrated clock gate, with the controller's work of the fifth release
     - pending (r4_6_clock_gate)
   * - R4-7
     - the model's INL ramp took 8 steps a code, so a ladder of 0.518 LSB INL read 0.500
     - minor
     - transitions taken exactly from the ladder levels, the ramp checked against
       them, INL on raw codes (note "model_inl: a ramp of eight steps a code
       misread the INL")
     - tests/test_ramp.py (a 0.518 LSB ladder reads 0.518); inl row, run N
   * - R4-8 to R4-11
     - the drawn ladder's wiring resistance in no simulation; no matching check on the
       GDS; the comparator wired by a general channel router; no substrate ties around
       the resistor array or the pair
     - serious
     - the redrawn core of the sixth release
     - pending (r4_8_ladder_wiring to r4_11_substrate_ties)
   * - R4-12, R4-13
     - rst_n released with no synchroniser; both timing corners on one nominal
       extraction
     - serious
     - the controller's work of the fifth release
     - pending (r4_12_reset_synchroniser, r4_13_timing_rc_corners)
   * - R4-14
     - CI took 38.7 minutes and 255 core-minutes on a quiet 8-core machine, and the
       converter came within minutes of its time-out
     - serious
     - the chain deck at reltol 1e-3 (half the time points, the same codes); each
       command bench runs a third of the cores' simulations at each corner; the
       comparator bench's register step from one source a bit (half of each run)
     - notes "converter: what a chain run's CPU time is spent on" and
       "comparator_offset: the register step cost half of every run"; CPU table of
       the README from run N
   * - R4 minor
     - the decision row said 10 LSB of overdrive; no source impedance of vref was
       stated; power printed at tt only; the datasheet cited a row it did not hold
     - minor
     - the row says 1 LSB; vref at most 5 ohm (0.11 LSB), and every bench drives vref
       through 5 ohm; the power bench runs at every corner (own stretch row
       power_corners); the datasheet holds cal_gain_match
     - datasheet sections 3.2, 4 and 6, run N
