# Review table

One row per finding of the design review of the plan (DR1 to DR12), and one per
case of the second review. Each row says what answers the finding in this
project and which test or run shows it. A row whose part is not built yet says
so; every such part has a `brief:` row in signoff/pending.

| id | finding, in short | what answers it here | test or run that shows it |
| --- | --- | --- | --- |
| DR1 | clkgen_1 as two bare NORs passes gate_trans to a clock mid-phase | not built yet: clkgen_1 does not exist | pending: brief:cell:clkgen_1, brief:case:mode_change_bench |
| DR2 | no buffer and no filler before the first routed block | not built yet: buf_2, fill_1, fill_2, tie_1, the platform and the sampler block come in step 3 | pending: brief:cell:buf_2 and the others, brief:block:sampler; signoff's routed item is open (ebrix_sc7t:routed:run) |
| DR3 | CI builds nothing that signoff judges; a wildcard row hides it | `make test` draws every cell (lib/gds, build/lef), runs pytest, then `signoff run`, and fails on FAIL or ERROR; pending rows name one check and one item; the block flow is not built yet | tests/test_pending.py (a row with `*` or no item over a built cell fails, both built and unbuilt names tried); `.ci/run` on a clean clone with an empty HOME (see the closing note of the foundations issue for the run) |
| DR4 | LEF PIN order copied from the schematic hides a clock swap | src/ebrix/draw/lef.py takes PIN order, DIRECTION and USE from the generator's PORTS list; signoff/ebrix_sc7t.toml states `ports` for inv_1 and tap_1; the swap fault needs dff_dclk_1 and is not built yet | tests/test_lef.py::test_pin_order_follows_the_port_list (a schematic `.subckt X Y A VGND VPWR` beside ports A Y VPWR VGND, and the reverse list); signoff lvs port_order items pass; pending: brief:fault:swap_dclk_clocks |
| DR5 | case scripts on temporary copies cannot serve as faults | not built yet: no ebrix QA command exists | pending: brief:fault:* rows, one per command entry |
| DR6 | wells and grid as stated miss a notch and a 0.005 um shift | not built yet | pending: brief:case:notch_0.30x0.40, brief:case:pin_shift_0.005 |
| DR7 | the kit's own views break the readers | not built yet | pending: brief:case:kit_no_outline, brief:case:kit_two_row_cell, brief:case:kit_corner_1v40_1v60 |
| DR8 | a 0.36 um nfet_01v8 has no model and extracts as another device | `device_model` in src/ebrix/tech/sky130.py: special_nfet_01v8 for 0.36 <= W < 0.42 um, nfet_01v8 from 0.42; the split is read back from the kit's Magic tech file; inv_1's N device is 0.52 um nfet_01v8 | tests/test_rules.py::test_special_split_agrees_with_the_kit_devices; tests/test_schematics.py::test_model_against_width at 0.415 and 0.42 um, both orders of model and width; signoff lvs passes ebrix_sc7t__inv_1 (2 devices and 4 ports match) |
| DR9 | characterisation is in no budget | src/ebrix/spice/ngspice.py keeps one ngspice session per cell, corner and worker, with the kit's models loaded once and each point set by `alter`; one transient per input slew holds seven copies of the cell, one per load, each with its own supplies; `make liberty` runs it over a process pool and is not part of `make test`; each Liberty header stamps the sha256 of every cell's GDS and schematic; staggered copies for setup and hold come with dff_ppc_1 | `taskset -c 0,1 make liberty JOBS=2` at commit 0efc9a8: 16 transients and 6 operating points in 4 ngspice sessions, 61 s (another worker's openroad held core 0 throughout); tests/test_liberty.py::test_one_changed_byte_breaks_the_stamp (one byte changed in a copy of the GDS, then of the schematic) and ::test_committed_liberty_matches_the_drawn_cells |
| DR10 | `ebrix abut` on the kit cannot meet its budget by grouping edge profiles | not built yet | pending: brief:command:abut, brief:case:abut_offset_4site |
| DR11 | the 2.38 um strip leaves no room for an li1-only channel | the vertical stack is in the rule table (VERTICAL_STACK: 0.235, 0.755, 1.275, 2.145 um, each with its binding rule); inv_1 keeps its one gate contact in a 0.60 um strip (N diffusion top 0.755, P diffusion bottom 1.355: licon.14 0.19 + licon 0.17 + licon.9+psdm.5a 0.235, rounded up to 0.24); the router and dff_ppc_1 are not built yet | tests/test_rules.py::test_vertical_stack; signoff drc passes inv_1; pending: brief:cell:dff_ppc_1 |
| DR12 | a D-arrival sweep at 1 ps for the study blows CI | not built yet | pending: brief:study:table2_delay |

## Second review of the plan

Three cases, found by reading the plan and the specification; nothing was
simulated for them. Each was read against the plan as it stands and holds.
None of the parts they bear on is built yet; each is on the pending list.

| case | what goes wrong | the rule the part must keep | status |
| --- | --- | --- | --- |
| 1. clock1 and clock2 both low at CLK fall | clkgen_1 makes clock1 from CLK and clock2 from its complement; at CLK fall clock1 falls (master opens) while clock2 must rise (slave closes). clock2 = !CLK and !g2 passes one more gate than clock1 = CLK and !g1, and CTS may buffer one net alone, so both clocks can be low at once: the flop is transparent for that overlap and Q takes the next item half a cycle early. Liberty checks D only against clock1-rise, so STA does not see it | in clocked mode clock2 rises before clock1 falls at every flop's pins, with eight flops and routed parasitics, at tt and ss; CTS never buffers clock1 and clock2 apart | not built yet; pending: brief:case:clock_order_at_clk_fall |
| 2. setup by clock-to-Q push-out lets icg_1 and clkgen_1 pass runts | with CLK low and the enable falling just before CLK rises, the latch captures 0 but its output falls after CLK has risen: the gated clock starts to rise and is cut. No edge is due, so there is no clock-to-Q to push out, and the bisection accepts the arrival. clkgen_1's clock1 has the same window when gate_trans rises late | for icg_1 and clkgen_1 setup and hold also require that each gated clock stays within 10% of its rail where no edge is due; the stricter of this and the push-out limit is taken | not built yet; pending: brief:case:runt_gated_clock |
| 3. the abut candidate filter misses diagonal spacing | left cell li1 ends at y = 1.000 um, 0.050 um from the seam; right cell li1 starts at y = 1.050 um, 0.050 um from the seam: the corners are 0.112 um apart against li.3's 0.17 um, but no 0.005 um step holds both shapes, so no per-step sum falls under the rule | before summing the two sides' distances for a rule, each step on one side takes the least distance within plus or minus that rule's spacing along the edge; a diagonal test case just under the limit | not built yet; pending: brief:case:abut_diagonal |
