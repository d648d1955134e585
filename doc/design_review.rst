Design review table
===================

This table answers the findings of the plan's design review (DR1 to DR12), the
cases of its second review (SR1 to SR3) and the findings of its third review, of
the changes after the six-cell release (TR1 to TR3). Each row gives the failing case in
short, its severity, the fix in this project or the reason there is none yet,
and the test or run that covers it. A part that is not built yet says so, and
its case stands as a ``brief:`` row in signoff/pending.

Severity is high where the fault breaks a chip or lets sign-off pass a broken
one, medium where it blocks the flow or a check, and low where it costs time.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or why there is none
     - Test or run
   * - DR1
     - clkgen_1 built as two bare NOR gates passes gate_trans to a clock in
       mid-phase, so a register opens mid-cycle and captures a mix of two items.
     - high
     - Not built yet. clkgen_1 is to latch gate_trans twice, once open on CLK
       low and once open on CLK high, with setup and hold of gate_trans in
       Liberty.
     - None yet. Pending rows ``brief:cell:clkgen_1`` and
       ``brief:case:mode_change_bench``.
   * - DR2
     - Without a buffer, filler and tie cell the flow stops in repair_design and
       CTS, and unfilled gaps of one or two sites break nwell.2a.
     - medium
     - buf_2, fill_1, fill_2 and tie_1 are drawn and characterised. The ORFS
       platform block/platform/ebrix_sc7t names buf_2 for CTS_BUF_LIST and
       MIN_BUF_CELL_AND_PORTS, tie_1 for both ties, and fill_1 and fill_2 as
       FILL_CELLS.
     - ``make block`` routes the sampler with repair_design and CTS on, with no
       router violation, and signoff's routed check passes it (DRC in Magic and
       KLayout, LVS of every device). The sampler has no clock net yet, so CTS
       inserts no buffer.
   * - DR3
     - On a fresh clone nothing is built, and a wildcard pending row turns the
       verdict to OPEN over checks that judged nothing.
     - high
     - ``make test`` draws every cell into lib/gds and build/lef, routes the
       sampler block, runs pytest, then ``signoff run``, and fails on FAIL or
       ERROR. A pending row names one check and one item, and a ``*`` stands
       only in a check whose items are cell names, after the library's cell
       prefix, and over no built cell.
     - tests/test_pending.py, with rows over spec, abutment, rebuilt and logic
       items that must be refused and one over an unbuilt cell that must
       stand. ``.ci/run`` on a clean clone with an empty HOME.
   * - DR4
     - A LEF whose pin order follows the schematic hides a swap of clock1 and
       clock2, since signoff's port order follows the LEF.
     - high
     - The LEF writer takes pin order, direction and use from the generator's
       port list. signoff/ebrix_sc7t.toml states ``ports`` for every cell. The
       swap fault needs dff_dclk_1, which is not built yet.
     - tests/test_lef.py, pin order against a schematic of another order, in
       both orders. signoff's lvs ``port_order`` items. Pending row
       ``brief:fault:swap_dclk_clocks``.
   * - DR5
     - Case scripts that damage a temporary copy leave the planted copy clean,
       so signoff's faults check cannot catch them, and one entry cannot name
       two commands.
     - medium
     - Each case script takes the path of a built file and damages it in
       place. Its fault entry runs it on the copy's own file by a relative
       path, and runs ``ebrix`` from the copy's own src/ with one entry per
       command. cell_wider and pin_off_track guard ``ebrix grid``, nwell_notch
       guards ``ebrix abut`` and ``ebrix wells`` in one entry each, and
       lef_pin_shift guards ``ebrix lefgds``. The case of clockload comes with
       that command.
     - signoff's faults check catches cell_wider, pin_off_track,
       nwell_notch_abut, nwell_notch_wells and lef_pin_shift. tests/test_grid.py,
       tests/test_abut.py, tests/test_wells.py and tests/test_lefgds.py run the
       scripts on tmp_path copies, with cases with no slack that must pass.
       Pending row ``brief:fault:liberty_cap_halved`` for clockload.
   * - DR6
     - A 0.30 x 0.40 um nwell notch at a cell edge and a 0.005 um pin shift
       both pass the checks as first stated.
     - medium
     - ``ebrix grid`` holds every signal pin to a hit point on the tracks of
       tracks.toml, and ebrix_sc7t's pin bars on 67/16 to one mcon's width,
       centred on an li1 x-track (see TR3). ``ebrix wells`` holds the nwell at
       each side of each cell to span exactly the library's well range
       (``nwell-edge``), so a notch is a finding even where the well stays in
       one piece. The 0.30 x 0.40 um notch at inv_1's edge also cuts inv_1's P
       diffusion, which wells reports as out of reach of an N tap: the case is
       worse than the review stated.
     - tests/test_grid.py shifts inv_1's A and Y bars by 0.005 um each way,
       which must be findings, and leaves them in place, which must pass; a bar
       widened by 0.005 um on each side stays centred but is wider than an
       mcon, a finding. tests/test_wells.py plants the notch at either side, and
       one reaching 0.005 um inside, each a finding, and notches that stop at the
       side or 0.005 um outside it, which pass.
   * - DR7
     - The kit's own views break naive readers: outlines on 236/0 or none, one
       GDS with hundreds of top cells, two-row cells, and an ``ss`` corner that
       matches nine Liberty files.
     - medium
     - The library reader finds the profile from the LEF SITE, pairs MACROs
       with GDS top cells by name (an unpaired one is a finding), reports a
       cell with no outline as ``no-boundary`` and takes its LEF SIZE, and
       holds a cell's height to a whole number of rows. ``ebrix abut`` places
       a cell by its LEF SIZE, so that the 5.44 um cells, whose outline on
       236/0 covers one row, take both rows. The corner choice comes with
       ``ebrix clockload``.
     - tests/test_library.py and tests/test_grid.py on fixtures cut from the
       kit by a committed script (tap_1 with no outline, a 5.44 um lpflow
       cell). tests/test_abut.py places the two-row cell with tap_1 in either
       of its rows and across the VGND rail only, and finds an li1 bar planted
       in its upper row 0.165 um from tap_1's li1, not one at 0.170 um.
       ``make hd-report`` on the whole kit (doc/hd-findings.md). Pending row
       ``brief:case:kit_corner_1v40_1v60``.
   * - DR8
     - An nfet_01v8 of 0.36 um has no model in ngspice, and Magic extracts it as
       special_nfet_01v8, so LVS fails.
     - high
     - ``device_model`` in the rule table gives special_nfet_01v8 for
       0.36 <= W < 0.42 um and nfet_01v8 from 0.42 um, and likewise for the
       pull-ups. The split is read back from the kit's Magic tech file. The
       schematic check reads X and M lines.
     - tests/test_rules.py reads the split from the kit. tests/test_schematics.py
       tries 0.415 and 0.42 um with each model. signoff lvs passes inv_1.
   * - DR9
     - Characterisation of the first release is about 2,300 transients, about
       3.8 h on two cores at one model load per transient.
     - medium
     - The characteriser keeps one ngspice session per cell, corner and
       worker, loads the kit's models once and sets each point by ``alter``.
       One transient per input slew holds seven copies of the cell, one per
       load, each with its own supplies. ``make test`` characterises every cell
       at both corners into build/lib, and signoff's rebuilt check holds the
       committed Liberty to it within 1% or 0.5 ps, so a table can no longer
       stand for a layout that changed. This replaces the sha256 stamps of each
       cell's GDS and schematic that the Liberty headers carried, and with them
       the reason to pin gdstk. A flip-flop's setup, hold and pulse widths are
       bisected with two copies per transient, a reference and a trial, which
       is cheaper than seven staggered copies (TR1's timings).
     - ``make characterise`` in ``.ci/run`` at eaa67b4 on 2 cores, all seven
       cells at two corners: 1283 transients and 16 operating points in 20
       ngspice sessions, 830 s. signoff's rebuilt items for both Liberty
       files, and its arcs check, which re-simulates the tables. The first
       release's budget stays open (``brief:budget:characterisation``).
   * - DR10
     - ``ebrix abut`` on the kit cannot meet its budget by grouping edge
       profiles, and skipping offsets misses two P diffusions 0.20 um apart at
       a four-site offset.
     - medium
     - ``ebrix abut`` keeps, per cell, side and layer, the least distance of
       any shape from the side at each 0.005 um step. numpy finds the pairs
       and offsets whose distances add up to less than a rule, KLayout judges
       only those, and wells, implants and rails are judged by their
       cross-sections. No pair, flip, row or offset is skipped.
     - tests/test_abut.py with tests/cases/abut_offset.py: the diffusions are
       found at the 4-site offset alone at 0.20 and 0.265 um apart, and pass
       at 0.27 and 0.275 um. The same tests compare abut with KLayout on every
       whole placement of random cells. ``taskset -c 0,1 ebrix abut --rows 3``
       on sky130_fd_sc_hd: 21.9 s (median of three) and 0.68 GB, with 1,871
       candidate placements judged by KLayout.
   * - DR11
     - The 2.38 um strip between the rows holds no li1-only channel at the
       smallest devices.
     - medium
     - The vertical stack is in the rule table with the rule that binds each
       edge, and the generators place their rows from it. inv_1 and tie_1 keep
       one gate contact in the strip. buf_2 keeps its two gate contacts in one
       lane of its 0.60 um strip and carries its inner node on one met1 wire at
       y = 1.53 um, since on li1 alone it needs five sites. dff_ppc_1 stacks
       the two gate contacts of each transmission-gate and clocked-feedback
       column in a 1.08 um strip (N 0.36, P 0.47 um), joins each signal
       node's P and N contacts by an li1 column, and src/ebrix/draw/router.py
       routes the rest on li1 and met1.
     - tests/test_rules.py checks the stack against the kit's values. signoff
       drc and the abutment check pass all seven cells. The goal on buf_2's
       area (four sites) passes. dff_ppc_1 takes 20 sites with six met1
       trunks, against the 16 of sky130_fd_sc_hd__dfxtp_1's 7.36 um: pending
       row ``ebrix_sc7t:goals:ebrix_sc7t__dff_ppc_1.area_um2``, which names
       li.3 in the strip as the rule that binds. tests/test_router.py holds
       the router's cases at and just past li.3.
   * - DR12
     - A 1 ps sweep of D's arrival for the study takes about 53 min on two
       cores for three flip-flops.
     - low
     - Not built yet. The study is to use a bracketed golden-section search
       in one ngspice session.
     - None yet. Pending row ``brief:study:table2_delay``.
   * - SR1
     - In clocked mode clock1 falls at CLK fall before clock2 has risen, for
       example when CTS buffers clock2 alone. Both latches are open, the next
       item passes half a cycle early, and STA does not see it, since Liberty
       checks D only at clock1's rise.
     - high
     - Not built yet. clkgen_1 is to end in a cross-coupled stage in which
       clock1 falls only after clock2 has risen and the reverse, and CTS is
       never to buffer the pair apart.
     - None yet. Pending row ``brief:case:clock_order_at_clk_fall``, the order
       at the pins of eight routed flip-flops with parasitics at tt and ss.
   * - SR2
     - An enable that falls just before CLK rises makes icg_1 start a gated
       clock edge and cut it. No edge was due, so setup by clock-to-Q push-out
       accepts the arrival and STA passes a runt. clkgen_1 has the same window
       on clock1.
     - high
     - Not built yet. For icg_1 and clkgen_1, setup and hold are also to keep
       each gated clock within 10% of its rail where no edge is due, taking the
       stricter limit.
     - None yet. Pending row ``brief:case:runt_gated_clock``, an enable just
       inside and just outside the window.
   * - SR3
     - li1 corners 0.100 um apart across a seam and 0.050 um apart along it are
       0.112 um apart, under li.3's 0.17 um, yet no 0.005 um step holds both
       shapes, so a per-step sum never falls under the rule.
     - medium
     - ``ebrix abut`` replaces each step's distance on one side by the least
       within the rule's spacing either way along the side before the sums.
     - tests/test_abut.py with tests/cases/abut_diagonal.py: the li1 corners
       side by side are found at 0.112 um, corners 0.135 um apart along the
       seam at 0.168 um, and 0.140 um apart pass; met2 corners across the rail
       likewise under met2.2.
   * - TR1
     - The characteriser forced a time step of a fiftieth of the input ramp
       over the whole window, so a seven-copy transient of a dfxtp_1-size
       netlist cost 75 s on one core and the first release's 2,300 transients
       would overrun CI's hour.
     - medium
     - The time-step limit is 20 ps. Each ramp's corners are breakpoints, where
       ngspice restarts at a tenth of the ramp, and its truncation-error
       control (trtol 1) keeps the step fine through every output edge.
       Waveform files are deleted once reduced.
     - tests/test_char_runs.py holds every delay and slew of one table row of
       inv_1 and buf_2 at both corners, at the smallest input slew, to 0.5 ps
       or 1% of the same row at a fiftieth of the ramp. bench/flop_transient.py
       times the kit's dfxtp_1 in seven copies: 6.0 s for a table transient
       against 94 s at the fine step. The 30 min budget is not shown yet, and
       stands as the pending row ``brief:budget:characterisation``.
   * - TR2
     - tie_1's leakage is rounding residue under the solver's tolerance, 3.7e-8
       nW with KLU and -1.2e-8 nW with the sparse solver, so signoff's rebuilt
       check would fail a clean landing on a machine that rounds differently.
     - medium
     - Leakage is solved at abstol 1e-15 A, and a state that draws less than
       abstol times the supply is written as exactly 0, as each Liberty header
       says. A negative leakage past that floor stops the characteriser.
     - tests/test_char_runs.py characterises inv_1 and tie_1 at tt through KLU
       and through ngspice's sparse solver and holds every figure to 1% or 0.5
       ps. tests/test_char.py holds the floor just under and just over.
   * - TR3
     - With pins judged by hit points, inv_1/Y and tie_1's HI and LO keep hit
       points after a whole-pin shift of 0.005 um, so an output pin off its
       track would pass.
     - medium
     - ``ebrix pins`` and ``ebrix grid`` share one hit-point engine
       (src/ebrix/checks/hit_points.py). grid holds every library's signal pins
       to at least one hit point (``pin-off-track``), and ebrix_sc7t's profile
       declares its drawing convention, each pin bar on 67/16 one mcon wide and
       centred on an li1 x-track, which grid holds it to (``pin-off-centre``).
       The kit's profile declares none.
     - tests/test_grid.py, test_output_moved_whole_is_off_centre: the case
       tests/cases/pin_shift_whole.py moves inv_1/Y and tie_1's HI and LO whole
       (li1, pin shape and label) by 0.005 um each way, and grid finds all six
       by ``pin-off-centre``. Moved right, each keeps every hit point (ebrix
       pins counts 5, 3 and 3 legal), which is the case the review found;
       moved left, each also loses them. The fault pin_off_track (inv_1/A)
       fails grid with ``pin-off-track``.
