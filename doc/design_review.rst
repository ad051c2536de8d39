Design review
=============

The plan was reviewed before any circuit was drawn, and each fault below was fixed in the plan. The
last column names the test or sign-off row of this project that covers the case, or says why none
does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After pd falls, the bench current alone charges several picofarads of tail gates, which takes
       60 to 100 ns against the 50 ns wake limit.
     - blocks wake
     - 100 uA into an L = 0.5 um diode, mirrored into a local diode in each block, so no bias line
       carries more than about 0.6 pF.
     - wake row at every corner, and t_bias_ns printed by the wake bench
   * - R2
     - The master-slave stage clocked by i1 - i3 alone sees a balanced clock for 200 to 300 ps twice
       a period, so both latches race.
     - blocks div rows
     - Each clocked pair is split into half pairs on (i1, i3) and (i2, i4) with joined drains.
     - div rows, and the ladder test that (i1 + i2) - (i3 + i4) keeps its sign within a step
   * - R3
     - A PMOS-mirror converter cannot pull below an inverter threshold at the fast corners, so out
       never toggles.
     - blocks div, duty
     - MIM-coupled, self-biased inverters, weakly cross-coupled.
     - duty and div rows at ff_cold and ff_hot, stability row
   * - R4
     - lvt source followers shift the phases by about 0.7 V, which starves the latch tails at ss_cold.
     - costs margin
     - MIM coupling of the phases to a replica bias near vdd - 0.75 V.
     - div rows at ss_cold
   * - R5
     - Regular-Vt devices leave the core's tail and clocked pair without headroom at ss_cold.
     - costs margin
     - lvt devices for the input pair and T1 to T6 over regular-Vt tails, clock held to 0.8 Vppd.
     - div rows at ss_cold
   * - R6
     - The buffer gain targets of 5 and 4 cannot be met at 2 GHz.
     - costs margin
     - Targets of 3 at tt and 2.5 at ss_hot.
     - clock_swing_vppd printed by the div bench; the sensitivity curve and model_agree are not built
       yet and stand in the pending list
   * - R7
     - ratio as a mean over 32 periods passes periods that alternate between 3.5 and 4.5.
     - minor
     - ratio is the single period furthest from 4 among 48.
     - tests of the measurement module (alternating periods, a slip, an offset of 0.3 %, missing
       edges)
   * - R8
     - t_wake with no record length or count of good periods passes a dead output.
     - blocks wake (false pass)
     - 32 good periods must follow to the end of the record, which ends within 1.05 x 4/fin of the
       last edge.
     - tests of the measurement module (a stall after good edges, a truncated record, no edges, a
       runt after lock)
   * - R9
     - A ready counter would count free-running edges and start at its terminal count.
     - minor
     - Dropped. The macro has no logic.
     - none needed
   * - R10
     - Sizing the step delay for 2.5 GHz shortens the critical switching time at ff_cold and 1.0 GHz.
     - costs margin
     - Size for tsc of at least 1.3 x ts at ff_cold and 1.0 GHz, and a step under 250 ps at the slow
       corners.
     - div_1g0 at ff_cold, and the core analysis script's printed tsc and ts
   * - R11
     - Noise sized from .noise at the symmetric point has no physical meaning.
     - minor
     - Each source is sized from a latched operating point with sigma squared = S/(2 ts).
     - bench comments, and the tests of the noise sizing functions
   * - R12
     - agree_pct as a fraction against 20 % passes any ratio up to 21.
     - minor
     - agree_pct = 100 x abs(model/transistor - 1).
     - not built yet, the model stands in the pending list
   * - R13
     - A 1 ps step lifts CI from about 25 to about 60 minutes.
     - minor
     - Every deck limits its step to 5 ps.
     - CI time in the README
   * - R14
     - Minimum-length PMOS leak 44 nA/um at ff_hot.
     - costs margin
     - Every PMOS in a vdd path that is off in power-down has L of at least 0.35 um or is hvt.
     - ipd row at ff_hot
   * - R15
     - A time constant window of 1.26:1 is narrower than the spread of poly and MIM over corners.
     - minor
     - Only the 2 ns limit on the coupling time constant is kept.
     - wake row at every corner
