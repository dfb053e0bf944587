Design review
=============

The architecture was reviewed before any circuit was drawn, and a second reading of the plan added one
case on the pass flag. Each finding below was worked by hand from the kit's models; the last column
names the test or run that now covers it. Severity is the review's: serious findings changed the
architecture, moderate ones changed a bench or a sequence.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A master-slave output latch clocked on every read spends 28 to 46 fJ whatever its datum, and the
       wordlines add about 8 fJ, so a read that keeps its datum costs 23 to 50% of an alternating one.
       Metering the wordline pins nets to zero over a pulse.
     - serious
     - rw_latch captures only when D differs from Q, so a read that keeps its datum charges one
       minimal gate on STB. The energy deck meters the supplies of the RWL, RWLB and STB drivers and
       of the column.
     - ``energy`` deck at every landing, row ``read_energy_ratio`` at tt on the schematic
   * - R2
     - Binary-weighted starving devices give a delay that goes as 1/G, so the steps near the passing
       code are 0.04 to 0.08 ns at ff and the guard code leaves 0.1 to 0.2 ns of margin. A lead of ARR
       under d(0) lets code 0 pass and the search decides nothing.
     - serious
     - rw_delay switches groups of 1, 2 and 4 identical starved stage pairs into the path, each behind
       an equal-delay selection, so the delay is linear in code. The replica bitline carries 66 idle
       read gates against a data column's 15, so the replica lags the slowest column by design.
     - ``delay`` deck at every corner (own rows ``delay_step_min`` and ``delay_step_max``); the macro
       bench prints ``first_pass_code`` at every corner, held within 1 to 6 by the own row
       ``first_pass_code``
   * - R3
     - The slowest of 256 cells lags a nominal replica by about 0.2 ns at ff and 0.3 to 0.45 ns at sf,
       while the binding rows run without mismatch, so CI would pass a macro that latches early.
     - serious
     - The replica lag must include a 3-sigma allowance for the slowest column and the replica.
     - ``readpath`` bench, ten fixed-seed mismatch samples at ff, sf and fs (rows ``readpath_margin``
       and ``readpath_q_errors``), and ``make pattern-mismatch`` (macro pattern, three samples at ff
       and sf), recorded in the README; see V2 for the receiver's share
   * - R4
     - With TGL taken from RQ, a code at which rising reads pass and falling ones fail gives RPASS
       1, 0, 1, 1, 0, 1, and a search that takes two passes in a row accepts it.
     - serious
     - TGL is the inverse of RDR, latched while LEN is high (rw_ctrl), and a code passes only when all
       four of its reads, two in each direction, pass.
     - ``tests/test_trim.py`` (a replica that fails one direction only is never accepted), and the
       planted fault ``tests/faults/toggle_from_rq.patch``, which the row ``replica_strobed`` catches
   * - R5
     - With registers, an RWLEN behind them, the predecoders and a master-slave latch, clock to Q at
       ss_1v71_m20C came to 4.9 to 5.2 ns against the 5.0 ns limit.
     - serious
     - Inputs pass through latches that are transparent while CLK is low, RWLEN is the buffered clock,
       and the latches reopen only once both wordline enables have fallen.
     - ``macro`` bench, which prints each segment of the clock-to-Q budget at every corner
   * - R6
     - The macro is about 23,000 equations, and eight ngspice starts a search at five corners with
       circuit faults on macro rows needed two waves of 16 minutes on 8 cores.
     - serious
     - The search is one transient on the replica fixture, the untrimmed reads follow the pattern in
       the same run, only needed nodes are saved and KLU is used.
     - The README's table of CI jobs, from the CI run of a clean clone
   * - R7
     - In the first pattern cycles 15 and 16 both read row 14, the inverse of row 14 was never read and
       three reads kept their datum.
     - moderate
     - Each read is of the row written one cycle before, every row is read in both states and every
       column changes on every read.
     - ``tests/test_pattern.py``
   * - R8
     - One trim code is 15 to 19% of the access time, so a model whose own search lands one code away
       fails the 10% agreement row.
     - moderate
     - The model is compared with the transistors at the code that the transistor search found, and
       its own code is printed apart.
     - ``model`` bench at every corner: row ``model_agreement`` compares the model's clock to Q with a
       transistor read on the read-path fixture at the transistors' own searched code, and prints
       ``model_code`` apart
   * - P1
     - After a replica read at a failing code, TGL takes the inverse of RDR when the latches reopen. In
       the idle cycle that must precede a TRIM change, RQ then equals TGL at the falling edge, so a pass
       flag sampled every cycle would turn a fail into a pass.
     - serious
     - The master latch of RPASS is transparent only while RWLEN is high, so RPASS changes only at the
       end of a cycle whose latched RE was high and holds through idle cycles.
     - ``macro`` bench: the search fixture has an idle cycle before each code's reads, and the own row
       ``rpass_idle_flips`` (at most 0) counts RPASS changes there at every corner. Two more reads
       at code 0, each followed by an idle cycle, make sure that one idle cycle follows a failed
       read; without one the figure is not printed and the row fails. A scratch run of the fixture
       at tt with the master latch opened by CK instead gave 10 changes. The model
       (``rtl/rw_macro_model.sv``) updates RPASS only after the falling edge of a read cycle, and the
       ``logic`` bench fails any RPASS change in a cycle with RE low; the datasheet states the rule

   * - S1
     - Found in simulation, not by the review. With ARR taken from the replica bitline itself, ARR
       led RDR by 0.30 ns in the rising direction and lagged it in the falling one, less than d(0),
       the pulse generator and the strobe pulse, so code 0 passed at tt.
     - serious
     - ARR comes from an early bitline in rw_replica, driven by a second replica cell and loaded as
       a data column, while RDR and RQ stay on the heavy replica bitline.
     - ``macro`` bench at every corner, own row ``first_pass_code`` (1 to 6)
   * - T1
     - Found while the trim engine was built, not by the review. The first engine registered RE in
       every cycle, so outside a search the user's RE reached the macro one cycle after its RA, and
       each user read would have happened a cycle late, at the next cycle's address.
     - serious
     - Outside a search re_in passes to RE through a multiplexer on busy; only the search's own RE is
       registered.
     - ``logic`` bench: RE must equal re_in at every falling edge outside a search. The registered
       engine gave 84 failures on it (``doc/failures/engine-re-registered.md``).
   * - T2
     - Found by the input timing run (``make input-timing``), not by the review. At ss_1v71_m20C an
       input that changes 0.30 ns after the rising edge still upsets its latch: the latches close
       only after the clock buffer and the latch enable, 0.35 ns after the edge. The plan's rule of
       use asked for 0.3 ns of hold.
     - moderate
     - The rule of use is 0.4 ns of hold, in the datasheet, and the trim engine's flow constrains RE
       and TRIM to it (``flow/constraint.sdc``). The latch enable was not made faster.
     - ``make input-timing`` (outside CI, recorded in the datasheet and in
       ``doc/failures/input-hold.md``) and the row ``flow_hold_slack``
   * - T3
     - Found in the review of the drawn column's change. The decoders' 8 fF wordline estimates and
       the energy deck's 0.5 fF shares doubled the wire that the extracted column already brings,
       and the replica's dummy row kept 8 fF against about 30 fF on a real row, so RWLR rose 0.14 ns
       ahead of a data row at ss_1v71_m20C.
     - moderate
     - Wordline wire is counted once: the extraction gives it to the data rows, and the dummy row
       carries the same as an estimate (``doc/failures/wordline-wire-twice.md``).
     - CI on commit f1fb0b9: the ``macro`` bench's RWLEN-to-RWL segment and the replica fixture's
       RWLEN-to-RWLR time, printed by the ``model`` bench

Minor points were folded into the plan: the power bench never reads the row that it writes, a first
pass at code 7 or no pass at all is a failed search, RBL carries its coupling to WBL and WBLB, and the
ARR of a read is cleared when TGL changes, well before the next wordline.

Review of the as-built macro
----------------------------

A second review read the landed netlists and benches, and runs outside CI covered the crossings and
other workloads. Figures below are from the schematic with the extracted column (the ``readpath``
bench at five corners and ten fixed-seed mismatch samples at ff, sf, fs and ss, run with
``signoff sim`` on 2026-12-24) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - RBLE and RBLR are separate keeper latches. Powered up with RBLR high and RBLE low, ARR stood high
       before the first read and STB never fired (``readpath`` at tt before the fix:
       ``unstrobed_reads = 1``, the first read).
     - serious
     - While LEN is high, a clocked inverter from a receiver of the heavy line drives RBLE to the level
       of RBLR, so both lines start every read from one level. The first cut of it was too weak at ss
       and cold (``doc/failures/replica-out-of-step.md``).
     - ``replica`` starts with RBLR high and RBLE low, own row ``replica_strobed`` at tt; the macro
       bench's search starts the other way (RBLR low, RBLE high), own row ``replica_out_of_step`` at
       every corner, and its pattern deck starts as the read-path bench does, with the first read
       counted in ``bit_errors``
   * - V2
     - One heavy replica cell on a 4.4 times heavier line made the first passing code spread from 3 to
       7 at ss over ten samples. On the extracted column the heavy line was 0.9 ns slower than a data
       column at ss, and RDR carried six keepers' gates.
     - serious
     - The heavy line is six cells, each with its own receiver and keeper and 1.2 times a drawn data
       column's load, so it tracks a data column within 0.1 ns and averages its own mismatch. The
       early line is two cells, and both of its directions trip one detector near 0.3 VDD, so STB
       comes at about the same time whichever way the replica reads. Five starved inverters of the
       delay line's devices hold RDR back from the replica latch by two to three steps at every
       corner, which sets the code and the data columns' allowance in one quantity that scales as the
       step. A delay step that tracks the bitline through keeper nfets in the delay stages stalled
       the line and was dropped (``doc/failures/replica-mismatch.md``).
     - ``replica`` row ``replica_first_pass_code`` (1 to 6, ten samples at ff and ss: 2 to 5, CI of f1fb0b9) and the ``readpath`` row
       ``readpath_margin`` (at least 0.3 ns, ten samples at ff, sf and fs, two data columns in
       opposite phase: 0.313 ns lowest, at sf)
   * - V3
     - The strobe pulse ended three inverters after DLY whatever STB had reached, so it peaked at 0.83
       of VDD at ff and sf.
     - serious
     - The pulse ends from STB's own level through a NOR latch that holds it closed until DLY falls,
       and the driver is 4.2/2.1 um (``doc/failures/strobe-runt.md``).
     - ``readpath`` rows ``readpath_stb_peak`` (at least 0.95, ten samples at sf) and
       ``readpath_stb_peak_fast`` (three samples at ff); when the fix landed, ten samples at ff and
       sf read at steps of at most 40 ps gave 0.997 lowest
   * - V4
     - First passing codes rise from hot to cold at the same process and supply, so a code found hot
       has less guard cold.
     - moderate
     - The rule of use in the README: search after power-up, again after any supply change, and
       whenever RPASS reads 0 after a normal read, since the replica fails before a data column does.
     - ``make temperature-code`` (macro pattern at -20 C with the code searched at 85 C, ff and ss),
       recorded in the README
   * - V5
     - A whole-macro transient held 3.3 GB, because ngspice copies a kit subcircuit with all 48 model
       bins, and three commented copies of each, into every one of 4,079 instances.
     - moderate
     - Each run reads a copy of the corner's FET models with only the bins that the deck's sizes can
       select (``benches/harness.py``). A macro run peaked at 0.75 GB in the CI run of 9a939ab
       (read from ``/proc``), and its waveforms at tt are unchanged to the bit.
     - The README's CI table, with the peak memory of each job
   * - V6
     - At the macro, reads cost 2.08 pJ a cycle for one word in every row against 3.94 pJ for
       alternating rows (53%): the fixed part dilutes the column's saving.
     - moderate
     - Measured, not cut. The ``activity`` bench (``make energy-activity`` on commit f1fb0b9, tt,
       extracted column) gives 3.32 pJ a read cycle with no bit changing and 5.74 pJ with all
       sixteen, a fixed part of 3.29 pJ and 154 fJ a changed bit. The fixed part is the clock, the control, a whole row of RWL
       and RWLB, both replica lines and the strobe; cutting it was not tried.
     - ``make energy-activity``, recorded in the README and the datasheet
   * - V7
     - Found in simulation, not by the review. At sf_1v71_m20C a data column's own receiver, under
       mismatch, delays a rising RBL by up to 0.8 ns over the nominal column, so the margin over ten
       samples spreads with a sigma of 0.2 to 0.37 ns from one draw to another. The row is met on the
       draw of the design as it stands (0.313 ns lowest at sf), but other draws of earlier variants
       gave 0.147 and 0.296 ns.
     - serious
     - The cell's read pfet is 1.26 um and its gate pfet 1.0 um, in a cell 0.42 um taller, and the
       receiver nfet 0.84/0.15 with the keeper kept at 0.42/2.0, so RBL passes the receiver's trip at
       about twice the slope and each threshold counts for less. On 21 draws of the extracted column
       at sf the rising read's sigma fell from 0.20 to 0.035 ns. The receiver alone (0.84 um, with
       X1 and X5) still left two of ten sixteen-column samples under 0.3 ns (0.245 ns lowest). The
       earlier attempts and the figures of every variant are in
       ``doc/failures/receiver-mismatch-sf.md``. Clock to Q at ss fell from 4.14 to 3.29 ns.
     - ``readpath`` rows at sf with sixteen columns (0.654 ns lowest over ten samples, CI of
       78cdfbb), ``make pattern-mismatch`` (recorded in the README), and the column bench

The lesser points: the search fixture's STB load latches now take data that flips on every read, and
the macro bench prints ``write_gap_ns``, the time from a write wordline falling to WBL0 moving for the
next write, at every corner.

Review of the drawn column and the model
----------------------------------------

A third review read the drawn column, the model, the trim engine and the CI run of commit 6ca777b,
and worked cases through the netlists. Figures below are from the schematic blocks with the drawn
column extracted, from runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X2
     - Under mismatch the macro bench searched one die and read another. ngspice draws each device's
       mismatch as it expands the netlist, and rw_macro expanded the write decoder between the read
       decoder and the replica. In sample 1 at sf_1v71_m20C the replica's receiver nfet had a
       threshold of 0.810 V in the search fixture and 0.718 V in the pattern deck.
     - serious
     - rw_macro expands XCTRL, XRDEC, XREP and XDLY first, in the fixture's order (generator). Both
       decks now draw 0.810 V for that device, and the replica cell's gate nfet 0.630 V in both. The
       read-path bench's two decks already drew the same. ``make pattern-mismatch`` rerun on the one-die
       order before the read port was mended still missed at sf (0.080 ns lowest, no bit wrong).
     - The thresholds printed from the decks of one sample (``doc/failures/receiver-mismatch-sf.md``),
       and ``make pattern-mismatch``
   * - W1
     - The read-path rows passed in CI while the macro under mismatch failed, because the bench drew
       two data columns a sample and the macro has sixteen.
     - serious
     - The read deck reads sixteen data columns, each its own instance and draw, in two opposite
       phases, with the real latches on STB. Run on the design before the mend it failed at sf: 0.061
       to 0.652 ns over ten samples, three below 0.3 ns. The search alone became the ``replica``
       bench, so the samples that judge only the code do not pay for sixteen columns.
     - ``readpath`` rows ``readpath_margin`` and ``readpath_q_errors`` (sf, ten samples) and
       ``readpath_margin_fast`` and ``readpath_q_errors_fast`` (ff and fs, three samples)
   * - X1
     - The replica decided on one receiver. RDR came from XRX0 alone, while the receiver nfet was the
       largest term of the spread, so six averaged cells left the replica's spread near one column's.
     - serious
     - The receivers of the heavy line drive RDR together and act as one receiver of that many times
       the gate area, each still driving its own keeper (six then; two since the read-energy cut of
       W3, once the stronger read port had cut a column's spread). A C-element was not used because
       it adds a storage node and a late bias that would push the code at ss towards 6. The first
       passing code at ff then spread over one code instead of two, and the margin's sigma there
       halved (the two-column ``readpath`` bench, ten samples at ff, before the read port was made
       stronger). With two cells it spreads over two codes again at ff (1 or 2) and at ss (2 or 3)
       in the ``replica`` bench's ten draws (CI of f6d0224).
     - ``replica`` row ``replica_first_pass_code`` (ff and ss, ten samples) and the ``readpath`` rows
   * - X4
     - The column deck strobed with a 2.4 ns pulse, so ``column_q_errors`` could not fail on capture.
     - moderate
     - The deck strobes with a copy of rw_ctrl's pulse part and its 4.2/2.1 um driver, loaded by the
       other sixteen latch tails, 3.26 to 3.30 ns after RWL (the macro's strobe at ss comes 3.22 ns
       after RWL). The pulse is 0.26 ns wide at ff and 0.36 ns at sf at half supply; the macro's own
       pulse in the sixteen-column read deck is 0.38 to 0.40 ns at sf, so the review's 0.13 to 0.2 ns
       predates the full-swing strobe of V3. In a scratch copy a strobe 0.58 ns after RWL at ss gave
       six wrong reads in the new deck and none in the old one. A latch strobe device narrowed to
       0.42 um still read right in both, so the deck does not catch that slip.
     - ``column`` row ``column_q_errors`` at every corner, both configurations
   * - X5
     - The replica's dummy row carried sixteen load gates besides the replica's eight cells, about 6
       and 9 fF more than a data row, so the replica read started 20 to 40 ps late at ss.
     - moderate
     - The dummy row carries eight load gates, so with the replica's cells it has a data row's
       sixteen. The replica's idle read gates and the dummy row's load gates are sized in the
       generator from the cell's own transmission gate, so the stronger read port reached them.
     - ``replica`` and ``readpath`` rows; ``spice/generate.py`` reads the gate sizes from the cell
   * - W2
     - The clean-clone CI of 6ca777b took 57 minutes and 405 CPU minutes on eight cores, against the
       README's 22.8 and 157, because eight runs at once slow each other; held to two cores it took
       70 minutes, and a machine of the same kind can be half again slower.
     - moderate
     - The two-core run is the measure, kept under 100 minutes. The sixteen-column read deck runs
       only where the margin rows bind, the search alone where only the code is judged, and the read
       deck ends after its last sample.
     - The README's CI table: a clean-clone run of 78cdfbb held to two cores took 83.8 minutes and
       165 CPU minutes (exit 0), and one on the other six cores was timed beside it
   * - W3
     - At the macro the fixed part of a read swamps the column's saving. The activity run (f1fb0b9,
       tt) gives 3.29 pJ a read cycle plus 154 fJ a changed bit. A review sweep of 6ca777b with each
       block group on its own supply put 1.16 pJ a read in the replica, 1.00 pJ in the control with
       clock and strobe, 0.83 pJ in the read decoder, 0.18 pJ in the delay line and 0.08 pJ in the
       write drivers with WE low, and 2.58 pJ in the data columns for alternating words against
       0.0003 pJ for the same word: the same word costs 56% of alternating words. The ``breakdown``
       bench, run on c898e58 before any change, gave 3.275 pJ for the same word and 5.940 pJ for
       alternating words (replica 1.186, control 1.001, read decoder 0.825 pJ).
     - moderate
     - Cut in three recorded attempts (failure note *Fixed read energy of the whole macro*): the heavy replica line
       has two cells in place of six, since the stronger read port (V7) left a column's spread at
       35 ps; the write data and address latches open on WLEN, LEN in a cycle with WE high; the
       dummy row is a data row at half scale; the 17 row NAND3 gates on RWLEN are lighter. The same
       word fell to 2.260 pJ (replica 0.618, control 0.792, read decoder 0.662 pJ) and a changed bit
       stayed at 166 fJ. The project's rows ``macro_read_energy_same`` (at most 1.6 pJ) and
       ``macro_energy_changed_bit`` (at most 161 fJ, the figure of 6ca777b) are unmet and pending,
       the first with its three attempts and an analysis of what is left, the second because it is
       the column's and the column was not changed. Since the write latches open only once WE is
       high, the setup of WA0 and WD0 with WE rising beside them went from -0.25 to 0.05 ns at ss
       (``make input-timing``), inside the rule of use's 1 ns.
     - ``breakdown`` bench in CI at tt_1v80_27C (rows ``macro_read_energy_same``,
       ``macro_energy_changed_bit``, ``macro_energy_read_errors`` and the printed
       ``macro_same_over_alternating_pct``), and ``make energy-activity``

Review of the 1.5 V mode
------------------------

The mode (1.425 to 1.575 V, -20 to 85 C) was first run on the tree of commit 849dafb with the clock
period made a corner parameter, before any circuit was changed for it. Each finding was shown by the
shortest run named in its row before it was mended. Figures are from the schematic blocks with the
drawn column extracted, nominal draws unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At 100 MHz the read does not fit in the clock's high phase at ss_1v425_m20C. The ``replica``
       bench's search there found no passing code with a 10 ns cycle: the replica latch needs its
       strobe 5.3 to 5.8 ns after the clock, while RWLEN falls and closes the pass flag's master
       latch at 5.03 ns. At 20 ns the macro's clock to Q there is 6.81 ns with the searched code,
       above the 5 ns of half a 10 ns cycle: the data columns' latest RD comes 3.37 ns after the
       clock, and the replica's allowance, which scales with the delay step (0.55 ns a code there),
       adds the rest. The code range was not what gave out: at 20 ns the search first passes at
       code 4.
     - serious
     - The mode's clock is 50 MHz; the 3-bit code is kept (failure note *The 1.5 V mode at 100 MHz*).
       Under mismatch the first pass at ss_1v425_m20C is 3 or 4 over ten draws (``make low-power``
       on commit 6073baf), leaving the guard code, and at ff_1v89_85C it is 1 or 2 (CI of 6073baf).
     - ``lp_readpath_*`` rows in CI (``signoff/low_power.toml``), and ``make low-power``: the macro's
       pattern, margin, code and clock to Q at the mode's three corners and the replica's first pass
       under mismatch at ss_1v425_m20C
   * - L2
     - At sf_1v425_m20C the replica stopped toggling after its first read and STB never fired: 35
       reads of the search without a strobe (``replica`` bench, 20 ns). T2, the driver of WBLR, took
       its input from WBLBR, and the T1 pfet could not lift WBLBR above 0.53 V against four replica
       cells' pull-downs.
     - serious
     - T2 takes its input from its own inverter T0 on TGL, so each direction of the replica write is
       an nfet pulling one line low, as a data write is (failure note *Replica write drivers
       chained*). The search there then first passes at code 4 with every read strobed, and the
       codes at 1.8 V are unchanged.
     - ``lp_readpath_strobed`` (``readpath`` at sf_1v425_m20C, three draws, CI), and at 1.8 V
       ``replica_strobed`` and ``replica_out_of_step``

Review of the simulation's accuracy and cost
--------------------------------------------

A review of the landed macro re-ran the project's own benches with smaller steps and at the 1.5 V
mode's corners, and read the README's recorded figures against their runs. Each finding was shown
by the shortest run named in its row before it was mended. Figures are from the schematic blocks
with the drawn column extracted, nominal draws.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z6
     - The search's pass or fail followed the integrator's step. At ngspice's default (trtol 7,
       steps of up to 0.1 ns) the ``replica`` bench at ss_1v71_m20C first passed at code 2 and at
       12.5 ps steps and below at code 3, with the slack of code 2's falling reads at 258 against
       117 ps; at ff_1v89_85C code 1 against 2. The macro pattern moved from 3.30 to 3.43 ns clock to
       Q at ss and from 1.71 to 1.77 ns at ff, each with the code one higher, and its margin at the
       untrimmed code 4 at ss from 1.27 to 1.15 ns at the same code.
     - serious
     - Every transient of the command benches runs at trtol 0.5 with steps of up to 1 ns and
       device bypass, and the whole-macro pattern at trtol 0.25 at ss_1v71_m20C, 0.35 at tt, sf and
       fs and 0.5 at ff, the largest at which it moved no time figure by more than 10 ps against
       0.25 (0.25 against 0.125 moved none by more than 2 ps at ss). The search prints the replica's
       slack at its first pass and at the code below (failure note *Races decided by the
       integrator's step*).
     - ``make timestep-study`` (``sweeps/timestep.toml``; the README's Time steps), and every race
       row in CI at the converged setting
   * - Q1
     - Converged steps would make the race-deciding benches twice as dear or more, so a clean-clone
       CI held to two cores, 92 minutes before, would pass the 100-minute budget before any queued
       block is drawn.
     - serious
     - The time-step study came first, with the cost of each setting in Newton iterations. Room was
       made by cheaper benches (the macro's search ends as the engine's does, the fixture lost the
       write drivers' idle latch enables, bypass, transients that end after their last measurement,
       the energy sweeps at ngspice's tolerance, the read deck without its 40 ps bound, the long runs
       queued first, the pattern at the tolerance found for each corner, the column deck at trtol
       0.25, each deck's operating point with cells preset on Q alone and gmin stepping from the
       start), not by fewer corners, samples or rows. The two-core runs of commits 131de1b and
       579ebbc took 89.3 and 85.6 minutes (0fe2f36: 117.9), and that of ea8d37a, the column made
       final, 79.0. The budget plan for the queued work holds
       only with four further cuts, by a margin smaller than the spread of its estimates, and it bars
       the queued work from adding a whole-macro run, a sixteen-column sample or a search to CI.
     - The README's CI jobs, with its CPU minutes by bench and the budget plan for the queued work
   * - Z1
     - At ss_1v425_m20C (20 ns) an input that changes 0.40 ns after the rising edge upsets RE, WE,
       RA0, WA0 and WD0 in the ``inputs`` bench, and one at 0.45 ns still RE, WE and RA0; from
       0.50 ns none. The clock-to-latch-enable path grows from 0.29 to 0.46 ns at the mode's supply,
       while the datasheet's one rule of use asked for 0.4 ns of hold.
     - serious
     - The latches were not changed. The mode has its own rule of use, stable until 0.6 ns after the
       edge (0.50 ns measured at ss_1v425_m20C, 0.30 ns at ff_1v575_85C), and the routed trim
       engine is timed again at the kit's ss_n40C_1v40 and ff_100C_1v65 libraries with a 20 ns clock
       and that hold on RE and TRIM (``flow/constraint_lp.sdc``).
     - ``make input-timing`` at the mode's corners (datasheet), and the rows ``lp_flow_setup_slack``
       and ``lp_flow_hold_slack`` (``flow`` bench, CI)
   * - Z5
     - The README's write-gap figures (0.11 ns at ff to 0.25 ns at ss) were those of commit 78cdfbb,
       while the text named the CI run of 6073baf, whose figures the datasheet gave and which differ
       at four of five corners.
     - moderate
     - Each figure of the README and the datasheet comes from the run that the text names; both
       now give the write gap from the same clean-clone CI run.
     - Read against the CI run's ``values.csv`` when the docs were rewritten

Review of the column for the array
----------------------------------

The column was read once more before the array is assembled around it: its edges, its latch and the
read energy that its own row and the macro's rows split between them. Each finding was shown by the
run named in its row before it was mended; the energy figures are energy a read at tt_1v80_27C on
the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - STB was a first-metal pad on the latch's strobe gate, so sixteen abutted columns would have
       sixteen STB nets. ``tests/test_abutment.py`` run on the layout script of 5ce27ec: "STB on
       met1: the shape spans x 3500 to 3790, not -200 to 4760". Drawing the track also showed
       rw_ctrl's 10 fF estimate of the strobe's wire light: the columns carry 22 fF of it.
     - serious
     - STB runs edge to edge in the third metal at one height in every column, each strobe gate
       with its own stack of vias; rw_ctrl keeps only the undrawn 2 fF (failure note *STB drawn as a
       pad, and its wire estimated light*).
     - ``tests/test_abutment.py`` (STB, every wordline and every rail, edge to edge at one height),
       and the ``rw_column`` LVS in CI
   * - A2
     - A changed bit cost 166.4 fJ at the macro against the own row's 161 fJ (CI of 579ebbc). A
       metered scratch copy of the energy deck put 41.6 fJ of the column's 161 fJ in the output
       latch's storage pair, about 30 fJ of it the fight while a capture stack overpowered a
       pull-up.
     - moderate
     - rw_latch gates each storage pull-up with the datum that clears its node, so the cleared node
       is not held up; each capture stack has its own strobe device on top (A3). The changed bit
       fell to 147.7 fJ with A5's weak pull-ups (``breakdown`` in CI of ea8d37a).
     - ``breakdown`` row ``macro_energy_changed_bit`` in CI, and the attempts in the failure note
       *Fixed read energy of the macro*
   * - A3
     - The first fight-free latch kept one strobe device under both capture stacks. A floating
       storage node then shares its charge with that tail through the datum's open device: in a
       scratch energy deck Q moved 2.3 ns before STB in every changed read. No row of the project
       could fail on it, since Q was right at the end of each cycle.
     - serious
     - The strobe device sits on top of each stack, at the storage node (failure note *Output
       latch flipped by its own tail*). The column deck counts 7 early reads of 16 with the attempt's
       latch and none with this one.
     - row ``column_q_early`` (Q as STB starts to rise, every corner, drawn column); no planted
       case, since a patch of the latch's schematic alone fails the column's LVS first
   * - A4
     - The ratio row binds both ways: with S at 34.4 fJ, cutting A by more than about 23 fJ fails
       ``read_energy_ratio`` (20%). The latch's cut alone took A to 172.8 fJ (19.6%) and the drawn
       strobe track took S to 36.1 fJ (20.5%). RWL and RWLB swing against each other on every read,
       0.61 fF apart a cell, so their coupling counted twice in both drivers.
     - moderate
     - RWLB moved 1.4 um above RWL in the cell (0.37 fF left), STB in the third metal and not beside
       the rail: S 34.6 fJ, A 174.9 fJ, 19.79% (attempt 6 of the failure note); with A5's weak
       pull-ups A is 179.3 fJ and the ratio 19.30% (attempt 9).
     - ``energy`` row ``read_energy_ratio`` at every landing
   * - A5
     - The fight-free latch cut off the pull-up of the node that it waits to clear, so that node had
       only a pull-down gated by the other node. A datum that arrives as STB closes can leave it
       partway down with nothing to restore it: the model bench's capture deck at ff_1v575_85C
       (``make low-power`` on 0e8894e) ended a latch with Q at 0.495 V, 2.7 ns after its datum.
     - serious
     - Weak always-on pfets (0.42/0.5 um, gates on VSS) feed each gated pull-up's middle node, so the
       pair is bistable again; A rose by 4.4 fJ and the ratio is 19.30% (failure note *Output latch
       left partway by a late datum*).
     - the model bench's capture deck at every corner in CI and at the mode's three in ``make
       low-power``
   * - A6
     - Datasheet gave the search fixture's sf and fs code and timing as the macro's; a scratch search
       on rw_macro (extracted column) first passes at 2, not 3.
     - minor
     - Named the fixture's (datasheet, Timing).
     - none; no bench searches the macro
