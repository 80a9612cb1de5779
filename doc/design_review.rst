Design review
=============

The plan of Obelisk-Twin was reviewed before any circuit existed, a second round of cases was
raised against the plan and the specification later, and a third round was held on the first
circuit. The fourth was held on the model, the fifth on the design with the core drawn, the
sixth on the plan for the drawn arrays and the hardened controller, the seventh on the design
with the arrays drawn, and the eighth on the plan for the settling repair and the drawn front
end. Each finding below gives the failing case, its severity, the fix (or the reason for none)
and the test or run that covers it. Runs named ``conv6``, ``strike``, ``strike8``,
``strike_regen``, ``offset``, ``tdec``, ``wake``, ``pdn``, ``track``, ``kick``, ``settling``,
``conv6_mismatch``, ``model``, ``agree`` (which also converts the edge stimuli that earlier
rounds name ``edges_outer`` and ``edges_inner``), ``logic``, ``controller_upset`` and ``flow`` are the benches of
``signoff/obelisk.toml``, and ``weights`` is that of ``signoff/cdac.toml``, each run by ``signoff run`` at the corners that their rows name. The drawn cells' rows
are those of ``signoff/cmp_pair.toml``, ``signoff/cdac.toml``, ``signoff/tgate.toml``,
``signoff/dac_driver.toml`` and ``signoff/top_switch.toml``. The logic
bench cases are those of ``tests/logic/logic_tb.sv``, which the ``logic`` bench runs in Icarus. The crossing runs are made by ``make crossings`` outside CI and
recorded in ``doc/crossings.md``.
A finding whose covering test is not built yet says so, and stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - critical
     - At ss, 1.62 V and -40 C a regular-Vt transmission gate does not conduct near mid-supply
       (NMOS Vth 0.92 V, PMOS 1.09 V at 0.81 V), so tracking takes hundreds of ns against a
       62.5 ns window and each sample keeps part of the previous one.
     - Input switches of nfet_01v8_lvt (L of 0.5 um or more) and pfet_01v8_lvt, sized at
       VDD/2 and ss_cold. The PMOS n-well arrangement was changed again after case R2-1.
     - ``track`` (tau_max_ns, tau_spread_ns) at every corner; ``conv6`` and ``strike`` at
       ss_cold.
   * - DR-2
     - high
     - One top-switch unit carried the whole array, and at VCM = 2/3 VDD neither of its devices
       conducted at ss_cold. After a full-scale step a weak top switch lets the top plate reach
       about 2.1 V at 1.62 V when tracking starts.
     - VCM = 0.8 VDD (0.625 VDD since R3-1, with the top-switch well on VCM while closed),
       top-switch conductance at least that of all bit switches of a side, and
       the track-start order: drivers off, top switches closed, then input switches closed.
     - ``track`` (top_peak_over_v at most 0.3 V); ``edges_outer``, whose first four frames
       alternate between -1.19 V and +1.19 V.
   * - DR-3
     - high
     - At VCM = 2/3 VDD the comparator common mode is 0.88 V at 1.62 V, leaving about 0.15 V of
       overdrive at ss_cold, and less in a first frame with VCM unsettled.
     - VCM = 0.8 VDD, which put the common mode at 1.10 V to 1.22 V. Since R3-1 it is
       0.87 V to 0.97 V, where the regular-Vt input pair still decides in about 2.1 ns at ss_cold
       on the extracted core.
     - ``tdec`` at ss_cold and ss_hot; ``conv6`` at every corner.
   * - DR-4
     - high
     - The wake-up time constant left out both arrays on VCM and the passive corners, so VCM was
       170 to 320 mV short at the first sample and the first good word came at 2.09 us.
     - 150 kOhm divider at 0.8 VDD (24 kOhm Thevenin), tau under 0.3 us at every corner.
     - ``wake`` at every corner, starting VCM and both top plates at 0 V. The start from VDD is
       one of the crossing runs (``wake_vdd`` in ``doc/crossings.md``).
   * - DR-5
     - high
     - VALID pulsed only when CODE changed, so the strike bench's three equal words showed VALID
       low in both struck frames, and a wake at code 0 never showed VALID.
     - VALID is high for one cycle after every frame that yields a word.
     - ``strike`` (three frames of code 130); logic bench case ``two_equal_words`` (code 130
       twice in a row, VALID on both), and ``start_held_high``, whose first word is code 0.
   * - DR-6
     - high
     - The bit is not DA, because DA = 1 means the DAC is above the input. A strike on the
       winning node would reinforce the right bit and nothing would disagree.
     - The bit is stated as not DA. The strike is drawn to ground from the drain of the input
       device gated by TOPP (A's in+ device, B's in- device).
     - ``strike`` prints the struck node's lowest voltage with DA and DB in the struck cycle.
   * - DR-7
     - high
     - With 8/0.5 um inputs and 2/0.15 um latch NMOS the offset difference is 6.0 mV, on the
       limit, and a 30-sample sigma spreads by 13 %.
     - Input pair near 16/0.5 um, latch NMOS at least 4/0.15 um, latch PMOS at least
       2/0.15 um, all regular Vt. The difference is budgeted at 4.3 mV.
     - ``offset`` with 30 fixed-seed samples at tt; ``tdec`` for the added capacitance.
   * - DR-8
     - medium
     - A START pulse during wake-up was dropped, so no frame ever began.
     - A pending START is kept through wake-up and busy frames.
     - Logic bench case ``start_at_cycle_5`` (START sampled at the fifth edge after release,
       VALID at edge 51). ``conv6`` and ``wake`` hold START high from before the release.
   * - DR-9
     - medium
     - A strike in A and then one in B at the re-decision give the opposite disagreement, and
       the plan took DA without UPSET.
     - The opposite disagreement sets UPSET and the bit is decided once more, or the frame gives
       no word when no cycle is left.
     - Logic bench cases ``a_then_a_same_disagreement`` ((1,0) then (1,0)),
       ``a_then_b_opposite_disagreement`` ((1,0) then (0,1)) and ``b_then_both_agree_high``
       ((0,1) then (1,1)); ``strike8``. The planted fault
       ``tests/faults/unflagged_opposite_disagreement.patch`` brings back the plan's rule and
       fails ``logic_bench``.
   * - DR-10
     - medium
     - Timing the SR latch output fails when two decisions agree, because it does not move.
     - Decisions at -20, +1, +20 and -1 mV, timing only the output that must move. A missing
       edge fails the run.
     - ``tdec``.
   * - DR-11
     - medium
     - A regular PMOS pull-up from VREF has 0.26 V of overdrive at ss and -40 C, which puts the
       2 ns DAC settling at risk.
     - pfet_01v8_lvt pull-up.
     - ``conv6`` at ss_cold.
   * - DR-12
     - low
     - XSPICE bridges drive 1.0 V high and delay 1 ns by default.
     - Bridge high level {vdd}, rise, fall and delay set explicitly.
     - ``conv6`` (the drivers see full-swing inputs).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - With the input switch's PMOS n-well tied to the signal side, an open switch at
       VINP = 0.21 V whose bottom plate the driver takes to VREF = 1.2 V has its drain junction
       forward biased by about 1 V, so VREF feeds the input and the substrate. Tying the well to
       the bottom plate fails the same way at the other end of the range. Hand runs of one unit
       drew 56 uA to 1.3 mA with the well on the input and 4 to 8 mA with it on the plate.
     - The n-well of each input switch follows the input through small switches while the
       switch is closed and is pulled to VDD when it opens. An open switch leaks under 1 nA at
       both ends of the range, with the plate at 0 V or at VREF.
     - ``track`` (off_leak_ua, the open switch's current at both ends of the input range with
       the bottom plate at 0 V and at VREF).
   * - R2-2
     - high
     - The strike figures counted only struck frames without UPSET. A false UPSET in every
       frame, from a DAC not yet settled at the first decision, would let both strike rows pass
       although the pair never saw the strike.
     - A strike counts as missed when the unstruck frame ends with UPSET high, and when DA and
       DB do not differ in the struck cycle.
     - ``strike`` (missed, unstruck_upset); the decoder's tests in ``tests/test_words.py``.

Third round
-----------

The third round was held on the first circuit once it had landed. Its netlists and benches were
read whole, and cases that its own benches do not hold were run on it. The locked limits gained
the corner ``ff_low`` (ff, 1.62 V, 125 C, resistors and capacitors low), so every row without
corners of its own runs there too.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - critical
     - At ff, 1.62 V, 125 C the MSB trial of a full-scale input put the high top plate at
       1.66 V, above VDD, and the open top-switch PMOS (gate at VDD) drained the residue into
       VCM, so inputs near the ends gave 252 for 255 and 3 for 1.
     - VCM moved from 0.8 VDD to 0.625 VDD, and a 0.8 pF capacitor on each top plate cuts its
       swing to 0.7 of the input's. The top-switch PMOS stays regular Vt, with its n-well on VCM
       while closed and on VDD while open. The input pair stays regular Vt at the new common mode
       (0.87 V at 1.62 V).
     - ``edges_outer`` (top_leak_na, at most 20 nA, and top_headroom_v, printed) at every corner;
       ``tdec`` at ss_cold and ss_hot; ``offset``.
   * - R3-2
     - high
     - Comparator kickback pulled the top plates' common mode down by about 40 mV, and the unequal
       pull-up and pull-down of the drivers made part of it differential, with a sign that
       changed with temperature and skew.
     - Each driver unit drives its bottom plates through a 9 kOhm res_high_po that is about 85 %
       of the path either way, so the bottom-plate impedance no longer depends on the code. The
       attenuation capacitor of R3-1 also takes a share of the kick.
     - ``kick`` (shift_lsb, at most 0.1 LSB) at every corner; once at sf and fs in the crossing
       runs (``doc/crossings.md``).
   * - R3-3
     - medium
     - The conversion figures count whole LSBs, so 1 LSB could hide anything from 0.05 to 1.4 LSB
       of analog error.
     - Conversions 0.25 LSB either side of transitions, counting codes that differ from ideal. The
       outer set alternates between the ends of the range and takes over the job of the old
       alternating bench.
     - ``edges_outer`` (0/1, 127/128, 254/255) and ``edges_inner`` (63/64, 191/192, 159/160),
       wrong_codes at most 0, at every corner; ``conv6`` with five fixed-seed mismatch samples at
       tt.
   * - R3-4
     - medium
     - Only the integration nodes were struck, though the specification names the regeneration
       nodes too.
     - Strikes into OUTPA, OUTNA, OUTPB and OUTNB, early and late in evaluation. A strike that
       flips nothing may leave no flag, but the code must be right.
     - ``strike_regen`` (missed, at most 0) at every corner.
   * - R3-5
     - high
     - With the core drawn, every bench simulates the flat extracted cmp_pair, where a strike on
       ``xadc.xcmp.xa.dip`` lands on a new, floating node and both strike rows fail.
     - The struck nodes are nets of cmp_pair (DIPA, DINA, OUTPA and so on), labelled on metal in
       the layout's top cell. The decoder fails a run whose struck node did not fall at least
       0.3 V below its own course in the unstruck frame.
     - ``strike``, ``strike8`` and ``strike_regen`` on the extracted core; the decoder's tests.
   * - R3-6
     - high
     - strike8 counted every strike of a frame as caught once UPSET was set, so a later strike
       that landed on a bit it favours still passed.
     - The decoder takes each strike's planned frame and cycle and counts it as missed unless DA
       and DB differ at the end of that cycle.
     - The decoder's tests (a second strike on a favoured bit counts as missed); ``strike8`` at
       every corner.

Fourth round
------------

The fourth round was held on the real-number model once its parameters came from the block
runs at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - medium
     - With the comparators' noise estimated from .noise (about 0.25 mV rms at the top plates),
       a residue within a fraction of a millivolt of either trip point makes the two comparators
       disagree by noise alone, and a re-decision that then agrees sets UPSET with no strike.
       Over a slow ramp this happens in about 3 to 5 % of frames at every corner, with or
       without offset mismatch, and the word is still right.
     - None in the circuit: the controller can not tell a noise disagreement from a caught strike
       by their outcome. The datasheet gives the rate and says that UPSET with VALID high
       marks a correct word.
     - ``make upset-rate`` (``doc/upsets.md``), nominal and four mismatch samples at every
       corner.
   * - R4-2
     - medium
     - With mismatch, the trip points from the offset deck did not fit the comparator of the
       model bench's delay run, because each deck drew its mismatch in its own device order.
     - The comparator and its two array loads come first in every deck of the model bench, in
       the order of ``benches/offset.sp``.
     - ``make linearity`` and ``make upset-rate`` with four mismatch samples, whose delay runs
       decide on the right side of 0.5 mV from each trip point.

Fifth round
-----------

The fifth round was held on the design with every row met at five corners and the comparator
core drawn. Its netlists, benches, model, controller constraints and flow settings were read, and
cases that the benches do not hold were run with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - high
     - Every strike of ``strike``, ``strike8`` and ``strike_regen`` landed in precharge, because
       it was timed from the clock pin while the extracted core starts to integrate 0.40 to
       0.75 ns after the pin's mid-fall. The strike bench's 20 mV at the pins was 14.1 mV
       between the top plates.
     - CLKA and CLKB are labelled in the core. Each strike source is triggered by the struck
       comparator's own clock net in the same run, and the strike bench's input gives 20 mV
       between the top plates at the struck decision.
     - ``strike``, ``strike8`` and ``strike_regen`` at every corner. The decoder prints each
       strike's delay after its clock and fails a run whose strike lands outside the bench's
       window.
   * - R5-2
     - high
     - The model agreement row could not fail, because the six conversions sit 0.33 to
       0.47 LSB from their transitions and the nominal codes are ideal, and the model's trip
       points came from a deck whose top plates are driven, not floating.
     - Trip points from a floating-plate search (``benches/model/trip.sp``) on the second of
       two decisions a cycle apart. The edges benches convert on the transistors and then on the
       model with the same corner's parameters and count the codes that differ. Moving both trip
       points by 1 LSB of input gives 5 and 6 differing codes (``tests/test_model.py``).
     - ``edges_outer`` and ``edges_inner`` (model_edges_outer, model_edges_inner, project rows
       at every corner, at most 0); ``make upset-rate`` and ``make linearity`` with the new trip
       points.
   * - R5-3
     - medium
     - The power-down figure added the VDD current and the current into VREF with their signs,
       so 0.23 uA sunk by the reference reduced the 3.11 uA from VDD.
     - ``pdn`` prints both currents and adds their magnitudes.
     - ``pdn`` at every corner (pd_current at ff_hot).
   * - R5-4
     - medium
     - The transistor benches ran the controller's outputs 0.1 ns after the clock edge, while
       the SDC allows 3 ns.
     - The d_cosim output delay of ``spice/obelisk_adc.spice`` is 3.5 ns in every bench.
     - ``flow`` (controller_output_delay); ``edges_outer`` and ``edges_inner`` at every corner
       with that delay.
   * - R5-5
     - medium
     - The flow timed setup at ss_100C_1v60 only, though ss_n40C_1v60 is slower, and hold at
       ff_n40C_1v95 only.
     - The flow repairs at ss_n40C_1v60 and ff_n40C_1v95 and times setup and hold at
       ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, each slack with its path.
     - ``flow`` (setup_slack, hold_slack).

Sixth round
-----------

The sixth round was held on the plan for the drawn arrays and the hardened controller, with the
kit's MIM rules and a test extraction in Magic.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1
     - high
     - With voted feedback, a register whose copies are left unvoted can not change a word, so
       a count of wrong words alone can not catch it, and with an ideal parameter file the
       re-decision registers never move.
     - Count also the injections after which the copies still differ two edges later, and
       strike some frames through the model's strike inputs with noise off.
     - ``controller_upset`` (controller_wrong_words and controller_unrepaired, project rows at
       most 0): 14,094 single flips, every bit of every copy after every edge from the
       power-down release to the end of the third frame, with strikes in frames 1 and 2 so that
       mode, spares, first_da, caught and failed hold live values. The planted fault
       ``unvoted_register`` leaves the spare count's copies unvoted and must fail
       controller_unrepaired. In the CI run of revision 10bdacc both rows gave 0, and the fault
       gave 981 unrepaired injections. ``make controller-upsets`` records double flips in
       ``doc/controller_upsets.md``.
   * - R6-2
     - high
     - The same seed gives a different mismatch sample in another deck, because ngspice hands
       out draws in the order of expansion, so block runs can not explain a conversion deck's
       sample.
     - Each sample's trip points and floating-plate steps come from ``trip.sp``, which expands
       the converter's blocks in the converter's order. The bench checks that every value that
       it draws appears in the conversion run in the same order, so the two runs hold equal
       drawn values, though they are two ngspice runs and not one.
     - ``conv6_mismatch`` (model_mismatch, five samples at tt, at most 0 differing codes).
   * - R6-3
     - high
     - A metal-3 strap from the centre of the array to its edge between units couples about
       1 fF (0.1 LSB) to TOP.
     - Bottom-plate straps on metal 2 under the bottom plates, via2 kept out from under the
       MIM caps, and the one- and two-unit bits placed for short straps.
     - ``weight_error`` in ``signoff/cdac.toml`` at tt, ss_cold and ff_hot, with the planted
       fault ``b7_unit_on_b6``.
   * - R6-4
     - high
     - Reruns for agreement, mismatch block runs, a second strike pass and two extracted arrays
       would take CI past 30 minutes.
     - One transistor run serves every row on its stimulus, strikes are triggered in the same
       run, and an extracted conv6 at ss_cold was timed first.
     - CI time on a clean clone, ``doc/cpu_times.md``.
   * - R6-5
     - medium
     - The SDC's 3 ns counts from a register's clock pin, so the clock tree and the voters lie
       outside it, and the benches could pass on a delay shorter than the routed block's.
     - The flow prints the worst clock port to analog output delay at ss_n40C_1v60, and the
       benches' delay must be at least that and at least 3 ns. With the hardened controller the
       routed block's worst delay rose from 2.763 ns to 3.475 ns (DAC7), so the benches' delay
       was taken again from it and is now 4 ns, 0.525 ns above it in the CI run of revision
       10bdacc.
     - ``flow`` (controller_output_delay, a project row at least 0); ``edges_outer`` and
       ``edges_inner`` at every corner with the 4 ns delay.

Seventh round
-------------

The seventh round was held on the landed design with the comparator core and both arrays drawn
and extracted, and the controller's outputs 3.5 ns after the edge.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7-1
     - high
     - The DAC does not settle before the comparators decide. In a bit-4 trial at ss_cold the
       top-plate difference still moves about 0.1 mV/ns when the comparator clock rises and ends
       about 0.5 mV from its settled value, so conversions 0.05 LSB short of a transition give
       one code too many at ss_cold and fs, and with less controller delay the pair disagrees
       and then agrees with no strike.
     - The cause is the drawn array: its bottom-plate straps add 60 to 100 fF to the 180 fF of
       unit capacitors on each driver unit, so each plate settled with 3.1 ns at ss_cold and
       3.5 ns at ss_hot instead of 1.5 ns (``doc/failures.md``). Each driver unit is now two of
       the first cut's units in parallel (4.5 kOhm, switches twice as wide), with the driver
       enables and DAC line drivers doubled. The evaluation timing is unchanged.
     - ``settling`` (settling_error, a project row at most 0.02 LSB at the comparator at every
       corner, the controller's outputs 4 ns after the edge); ``conversion_edges_outer`` and
       ``conversion_edges_inner`` in ``agree``; strike_false_upset in ``strike``.
   * - R7-2
     - high
     - A strike into a net that both comparators read is neither caught nor harmless: 100 fC on
       a floating top plate moves the code by 3 to 4 LSB with no flag, and the datasheet said
       that a word with UPSET and VALID high is correct.
     - A strike map records one 100 fC strike at the worst moment into each class of net, with
       its outcome, code error and the diffusion and well area on the net. The top switch's
       drains on TOP are shared between fingers (31.7 um2 of PMOS and 2.6 um2 of NMOS drain,
       against 55.7 and 4.6 um2 in the first netlist). The datasheet's upset section says which
       strikes UPSET covers and gives the unflagged cross-section. At tt the top plates (4 LSB), a
       bottom plate and an input switch's well (1 LSB each at the struck input) and CLK_INT
       (7 LSB) gave wrong words with no flag, 604.8 um2 of diffusion and well with the top
       switches' wells counted in their plates' share; DA, DB and the latches' other nodes were
       caught, and the rest harmless.
     - ``doc/strike_map.md`` from ``make strike-map`` at revision 870b95a; the datasheet's upset
       section.
   * - R7-3
     - medium
     - The trip points that the converter sees spread wider (about 3.0 mV sigma per comparator
       at the pins) than the 2.35 mV that the datasheet took from ``offset.sp``.
     - The datasheet gives the converter's trip-point spread from the floating-plate search
       over 30 samples beside the offset row's figure, and says why the two differ.
     - ``doc/trip_spread.md`` from ``make trip-spread``; ``conv6_mismatch``'s printed trip
       points; the datasheet.

Eighth round
------------

The eighth round was held on the plan for the settling repair and the drawn front end.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8-1
     - high
     - A settling row over every DAC step is set by the full-scale MSB trial, whose step is the
       residue itself, and a settled value read later in the cycle holds the next evaluation's
       kick, near what the default tolerance resolves.
     - The row covers every trial after the MSB of conversions at +1.13 V and -1.13 V, and the
       MSB trial half an LSB over mid-scale. The settled value is that of the same frames with
       the clock held 30 ns longer, read at the held clock's rise, and the figure is shown again
       at reltol 1e-5.
     - ``settling`` at every corner; ``doc/settling.md`` from ``make settling-record``.
   * - R8-2
     - high
     - A later start of evaluation moves every strike out of its source's window and makes the
       SDC's DA and DB input delay and the model's evaluation start optimistic.
     - Not taken: the repair gave the DAC more bandwidth, and the comparator clock still rises
       at the falling CLK edge. With the SDC's 4 ns decision limit the routed controller's path
       from DA to its registers (6.2 ns at ss_n40C_1v60) leaves about 4 ns for a later rise,
       which would not have closed the row at ss_hot.
     - The strike, strike8 and strike_regen windows, the SDC and the model are unchanged.
   * - R8-3
     - high
     - The proposed block rows can't fail where their blocks fail the converter.
     - dac_driver's row is its pull-up against its pull-down resistance through the poly
       resistor, within 5 %, at tt, ss_cold, ff_hot, sf and fs. tgate's row is the spread of one
       unit's on-resistance from 0.2 to 1.45 V at ss_cold, at most 2.5 kOhm: 0.7 ns less the
       0.25 ns that the source, the top switch and VCM's recovery add, over the 179 fF that one
       unit charges. The bottom-plate time constant fell by doubling each unit, so the switches'
       share of the path, and with it the kick term, is unchanged. The planted layout fault ties
       the tgate's well to its input.
     - ``signoff/dac_driver.toml`` (ron_mismatch), ``signoff/tgate.toml`` (ron_spread),
       ``kick``, and the fault ``tgate_well_on_input`` against track_off_leak.
   * - R8-4
     - high
     - The top switch's steered n-well couples a strike onto TOP, and a well held by a minimum
       switch recovers slowly.
     - The top switch's well is tied through an 8 um PMOS to VDD while the switch is open, with
       n-taps beside every finger, inside a VSS guard ring; the strike map counts the well in
       the top plate's cross-section. Every steered well (tgate, dac_driver, top_switch) is its
       own well inside a VSS guard ring.
     - ``signoff/top_switch.toml`` (open_switch_leak at ff_low, with a 100 fC well strike
       printed by its bench); ``doc/strike_map.md``, where 100 fC on either top switch's well
       moved the plates by 5.7 mV at tt and left the word as it was.
   * - R8-5
     - medium
     - Extraction keeps fingers, and the front end is about two thirds of the macro's
       transistors, so extracted benches could run past 8 minutes.
     - The input switch and the driver draw each device as one finger of the schematic's width,
       because the kit's models depend on a finger's width: the first drawn cells, with fingers
       of half the width, took the tracking spread at ss_cold from 0.53 to 0.62 to 0.65 ns, and
       merging the extracted fingers simulated another device, so no merge is made. The top
       switch's twelve fingers are simulated as drawn. The edge stimuli run inside ``agree``
       beside one set of block runs. agree and strike8 still run past 8 minutes inside CI,
       and in the CI run of e53ecee so did conv6 at ss_cold and flow, which
       ``signoff/pending`` lists.
     - CI time on a clean clone; ``doc/cpu_times.md``.
