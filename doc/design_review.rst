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
     - clock_swing_vppd printed by the div bench, the gains that the model bench prints, the
       sensitivity records (make sensitivity, make model-sensitivity) and model_agree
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
     - the agreement's unit test (120 mV against 100 mV gives 20.0, in both orders), model_agree at
       tt; the buffer fault is coupling_small against div_2g0 (S8)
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

Second review
-------------

The second review of the plan (Design review, second review) found the faults below once the first
chain divided in CI. Each was fixed in the plan and then in the circuits. S8 was settled with the
model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each bench source had an amplitude of vid/2, so vid = 0.2 put 400 mVppd on the pins. With
       vid/4 and the benches' noise the division bench read 1.695 at 1.0 GHz, ff_hot, and 4.0073 at
       2.0 GHz, ss_cold.
     - blocks div_1g0 (false pass)
     - Each source has an amplitude of vid/4, and the division bench prints the pin swing as
       input_vppd.
     - input_vppd in every division run, the input swing tests of the measurement module, div rows
   * - S2
     - The single-stage buffer had a gain of about 1.7 at 1.0 GHz, and below about 0.25 to 0.3 Vppd of
       clock the core runs free.
     - blocks div_1g0 at ff_hot
     - A second DC-coupled, resistively loaded stage, so the buffer limits.
     - the sensitivity record (make sensitivity), clock_swing_vppd printed by the division bench, div
       rows
   * - S3
     - Half pairs on (i1, i3) and (i2, i4) switch a quarter of a clock period apart, so each latch
       output moved in two steps and the benches' noise became 2.9 ps rms of period jitter at 1.0 GHz.
     - costs margin
     - (i1 + i2) - (i3 + i4) is formed by capacitors before one clocked pair a latch.
     - jitter_ps printed by the division bench, the mismatch record (make mismatch), div rows
   * - S4
     - Summing capacitors put their whole value on a drain where the two summed phases move apart,
       which would slow the step at ss_cold beyond a half period at 2.0 GHz.
     - blocks div_2g0 at the slow corners
     - Summing capacitors of about twice the clocked gates' load, entered into the core analysis as a
       heavy drain load for the step delay.
     - the core analysis's printed step delay, div_2g0 and div_2g5_slow at ss_cold and ss_hot
   * - S5
     - The summed clock's coupling drooped within a half period at 1.0 GHz, ff_hot.
     - costs margin
     - A coupling time constant of at least 5 ns.
     - latch_clock_end_vppd printed by the division bench (the summed clock at 85 % of each of its
       half periods), div_1g0 at ff_hot
   * - S6
     - A drain common mode 0.2 V under vdd gives a holding gain of about 0.85 at ff_hot, and at
       ss_cold the core's tail kept about 0.15 V against a Vdsat of about 0.2 V.
     - costs margin at ss_cold
     - I·Rc stays at 2 V, the tail is widened, the buffer's second stage sets the clock common mode
       for the tail, and the core analysis tabulates the stack at ss_cold.
     - the stack table of the core analysis and its tests, div rows at ss_cold
   * - S7
     - The master-slave clock bias was a Vgs under vdd, which left the latch tail about 0.10 V at
       ss_cold and 1.62 V.
     - costs margin
     - The clock bias is a diode-connected copy of the clocked device on a copy of its tail, plus a
       resistor drop, all from vss.
     - the latch tail's row of the stack table, div rows at ss_cold
   * - S8
     - The planned buffer fault (coupling capacitors at a tenth of their area) leaves a clock close to
       the core's free-running threshold once the buffer limits.
     - minor (fault may not trip)
     - The buffer fault is chosen beyond the limiting margin from the recorded sensitivity.
     - the fault coupling_small (coupling capacitors drawn at 1 x 1 um) against div_2g0, which
       reads 2.04 (ff_hot) to 6.59 (ss_hot) with it, and the model bench on a patched copy
       (make model-fault, doc/model_fault.md)

Third review
------------

The third review read the plan's speed revision and the divide-by-four/five mode (Design review,
third review) by hand, with the kit's Liberty tables for the cell delays. The swallow bench, the
logic's own bench and the flow are not built yet, so the rows that name them do not cover these
cases so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A one-hot request leaves a move from one phase to the next with no branch of the selector
       conducting for one input period, so out gains an extra edge at every corner at 1.0 GHz.
     - blocks swallow, div5_tt
     - The request is two-hot during a move.
     - div5_tt (mc high at tt) and the division-by-five record at 1.0 and 2.0 GHz at every corner
       (make div5, doc/div5.md), which judge every period against five input periods; the logic's
       unit tests, which step the RTL in Icarus and the typed-out gate netlist in ngspice through
       all 16 pointer states with mc low and high
   * - U2
     - mc captured on the rising edge of out and the pointer moved on the falling edge leave a
       half-period path that the kit's cells miss at the slow corners.
     - blocks swallow at ss, flow_setup_slow
     - Every register of the logic, and the capture of mc, on the falling edge of out.
     - The logic's registers are dfrbp_1 clocked by clk, whose rising edge is the edge at which out
       falls, and mc enters the next state there. The division-by-five record (make div5) prints
       the request margin at every corner. flow_setup_slow and flow_hold_slow are not built yet
   * - U3
     - A request budget of 0.75 ns at 2.5 GHz is shorter than one flip-flop's clock-to-output at
       ss_n40C_1v60.
     - blocks swallow at 2.0 GHz ss_cold, flow_setup_slow
     - Division by five up to 2.0 GHz only, the flow's slow corner at ss_n40C_1v60, and the phase 0
       bit stored inverted in a flip-flop that resets to 0.
     - the request margin at ss_cold and 2.0 GHz in the division-by-five record (make div5); the
       flow rows are not built yet
   * - U4
     - The pointer resets only while pd is high, so a supply ramp with pd low can leave a state that
       selects nothing, and the logic is never clocked again.
     - blocks startup
     - presc_bias gives ready, low while pd is high or the bias is not up, and the logic is held in
       reset while ready is low.
     - the startup row (power_up bench, every corner) with the logic and the selector in the chain,
       and the logic's unit tests of the reset
   * - U5
     - A lower Rc with more tail current shortens the light-load time constant and the critical
       switching time at ff_hot to about the clock's switching time at 1.0 GHz.
     - costs margin, div_1g0 at ff
     - The speed comes from the cut of the drain load alone. Rc stays 2.0 kohm and r 0.35.
     - the core analysis's tsc check at ff_cold and ff_hot (margin 2.0), div_1g0 at ff_cold and
       ff_hot, and the 1.0 GHz points of the sensitivity record (make sensitivity)
   * - U6
     - After pd falls, out carries runts while the bias settles, and a runt can leave logic clocked
       by out in a state that stops it.
     - blocks swallow after wake
     - out stays clamped low until ready rises after the bias has settled, and a flip-flop clocked
       by the converter's first stage releases it while out is low, so its first pulse is whole.
       The next state of any pointer pattern without exactly one newest line is phase 0, and the
       selector conducts branch 0 for any flip-flop pattern that names no single branch.
     - runts printed by the wake bench at every corner and the wake row; the logic's unit tests
       of all 16 pointer states; the selector's pattern deck, which holds each of the 16 flip-flop
       patterns and finds out live on the named phase (design/phsel.toml, phsel_static, at tt and
       ss_cold with the present selector; the ff_hot run was made on an earlier one); the wake
       bench with mc high at tt and ss_cold, 2.0 GHz, where out gives no runt and never stops
       (datasheet, Division by five)

Fourth review
-------------

The fourth review read the landed divide-by-four chain, its benches and the measurement module
against the divide-by-four/five plan (Design review, fourth review), with the kit's Liberty tables.
Nothing was simulated for it, and V4 was then measured in the wake records.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The division bench judged every run against a ratio of 4, so with mc high 47 periods of 5
       and one of 4 passed div5_tt.
     - false pass of div5_tt
     - The ratio is the period furthest from the commanded modulus, which the measurement reads
       from the deck that ran.
     - unit tests of the measurement: one 4 among fives and one 5 among fours each fail, and a run
       whose modulus cannot be read fails
   * - V2
     - A kit-cell pattern generator that starts at all zeros never raises mc, so the swallow row
       would pass with no move.
     - false pass of swallow
     - The generator cannot lock up, and the checker fails a run with too few periods of either
       modulus or without a run of four fives.
     - not yet covered: the swallow bench is not built
   * - V3
     - The request budget left out the selector's delay, so the request path's slack at 2.0 GHz,
       ss_cold, was about zero with falling-edge flip-flops.
     - swallow at 2.0 GHz, ss_cold, at risk
     - The logic's registers are positive-edge dfrbp_1 clocked by a sharp copy of the converter's
       first stage. Each request line is a register's Q, which drives the selector alone, and the
       next state takes Q_N.
     - request_margin_ps of the division bench with mc high: 728 ps at ss_cold and 2.0 GHz (make
       div5, doc/div5.md), target 150 ps; flow_setup_slow is not built yet
   * - V4
     - The release flip-flop takes ready on a rising edge of the first stage, and enable must reach
       the output gate within the following half period, which is short at 2.5 GHz and ss_cold.
     - margin
     - The release flip-flop takes the sharp logic clock.
     - first_pulse_pct of the wake bench at ss_cold, 2.0 and 2.5 GHz (make first-pulse,
       doc/first_pulse.md): 100.9 and 101.7 % of the second pulse, target at least 90 %
   * - V5
     - The model bench's clocked core loaded the core's drains with 8 fF of wire where the top has
       2 fF, so the model's window sat lower than the chain's.
     - model_agree margin
     - The top's wire estimates are one subcircuit (presc_wires) that the top and every bench
       that rebuilds part of the chain instantiate.
     - model_agree at tt: 4.83 % (CI run; 14.91 % before the fix), with the core's own frequency at
       0.928 GHz in the model bench and 0.927 GHz in the chain's window; the model against the
       window at tt, ss_hot and ff_hot from 1.0 to 2.5 GHz (make model-sensitivity,
       doc/model_sensitivity.csv): within 0.5 to 6.0 % at 10 of 11 points, 39 % at tt and 2.0 GHz
   * - V6
     - When pd rises, the output gate closes only after ready has fallen and the release flip-flop
       has reset, so out can give one pulse as the macro parks.
     - minor
     - pd closes the output gate through its own inverter, beside enable.
     - the park record at tt and ss_cold, pd rising at four points of the output period (make park,
       doc/park.md): no rising edge on out after pd at any of the eight points

Found in the built design
-------------------------

Faults found in the landed design after the four reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The model's defaults were the unit tests' synthetic set; as shipped it divided at 1.5 GHz
       from 3.87 mVppd against 14.50 on transistors.
     - model agreement
     - Defaults typed out from the model bench's tt set.
     - model_defaults_agree
   * - B2
     - With mc changing every output period, the converter's coupled input level follows the duty
       cycle, so out's edges move by more than 0.01 of an input period.
     - blocks swallow
     - None yet.
     - swallow (not built, pending)
