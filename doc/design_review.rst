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
     - pending: the model's SNDR with noise from .noise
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
     - pending: the SNDR routine's pytest case
   * - DR-14
     - the mux switched on the hold edge disturbs the fourth calibration sample
     - minor
     - the mux switches half a cycle later
     - the converter prints the four calibration codes
   * - DR-15
     - level shifter at vccd 1.62 V with vdda 3.6 V is outside the corners
     - minor
     - checked at the crossings
     - pending: the crossing runs outside CI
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
     - pending: model_inl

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
     - the comparator tail current is set from alars_bias (1 uA), so the pair's
       overdrive varies little with level; measured span at most 0.17 LSB and bow at
       most 0.04 LSB over 20 samples at each corner (run A of the README)
     - comparator_offset finds the threshold at 0.225, 0.6 and 0.975 V in every
       mismatch sample and prints level_span_lsb and level_bow_lsb (own rows)
   * - R2-2
     - no bench gives the model the chain's distortion, so a cubic error of 2 LSB
       at the ends passes the eight-point rows while the true SNDR is near 51 dB
     - serious
     - the model takes the transfer curves of the subtractor, the hold and the
       buffer from transistor sweeps at each corner
     - amp_transfer and sh_track sweep the blocks now; the model that uses them is
       pending
