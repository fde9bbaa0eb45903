Design review
=============

The plan was reviewed before design work, and the faults found are listed below with their fixes, which the plan now carries. A second review of the plan, by reading only, raised the cases S1 to S4. The review of the first release raised F1 to F11, the review of the changed plan R11 to R14, and the review of the second release plan R15 to R19, of which R15, the CI budget, is covered here and the others come with the parts they concern. Drawing axrail_mux4_1 raised M1 to M4, the routed tiled block B1 and B2, and select symmetry Y1 and Y2. The review of the first release's landed work raised L1 to L10, and the characteriser's tables C1 and C2. Where a covering test belongs to a part that is not built yet, the test is named by its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - With only ``precharge``, signoff drives S = SN = 1, where node x is the AND of Ip1 and Ip2, so both outputs sit high at ss while the function says 0.
     - ``legal = "!(S & SN) & (Ip1 ^ Ip1N) & (Ip2 ^ Ip2N)"`` beside the precharge, and each arc's ``when`` names the select that is low.
     - signoff ``logic``, ``liberty`` and ``arcs`` on axrail_sdmlp_1 at tt and ss, run with the configured ``legal`` and ``precharge``, and the swap-S-Ip1 fault, which the ``faults`` check catches in ``logic``.
   * - R2
     - high
     - Diffusion bounded only by Act.b/2 puts a gate end 0.075 um past the rail line, into the flipped row's gate, and a tap's pSD band 0.18 um from an NMOS gate against pSD.j of 0.30 um.
     - Bound diffusion at the largest of Gat.c + Gat.b/2, the tie's half-height + Act.b, and the tie's implant edge + pSD.j (NMOS) or pSD.i (PMOS), 0.48 um on both sides.
     - ``tests/test_slice.py::test_edges_against_a_hand_calculation``; signoff ``abutment``, which puts every drawn cell beside the tap and itself in every flip. Each NMOS finger starts at the bound and each PMOS finger ends at it, folded ones in axrail_einvn_2 included, so every abutment item tests the bound.
   * - R3
     - high
     - Level clocks from a buffer chain delay the falling edge too, so a parent sees its selected input fall under a high select and raises a second rail (31.0 against 13.7 fJ per cycle at tt in the reviewer's two-cell deck).
     - Each level's clock is CLK gated with a delayed copy of the level below's clock, so rises cascade upward and every fall comes straight from CLK.
     - The tiler's bench and the routed block's bench count, in every cycle over every input at tt and ss, the pairs that did not rise exactly once and those whose rails both rose (signoff rows ``tiler_rises_once``, ``tiler_both_rails``, ``routed_rises_once``, ``routed_both_rails``); ``tests/test_tiler.py`` tests the counter with waves that rise twice, never and in the wrong window.
   * - R4
     - high
     - ORFS runs ``remove_buffers`` in timing-driven global placement and removed a three-buffer chain in front of a mux select (RSZ-0026).
     - Dont-touch on the delay chains, the pre-discharge buffers and the one-of-each instances; cell counts compared after routing; level delays timed at ss.
     - The count comparison of ``make block`` (``axrail.block.block_counts``, every instance of the routed block against its Verilog), and the rise margins of ``axrail.block.margins`` at tt and ss on the routed SPEF, which fail ``make block`` when one is negative (``doc/block.md``, ``tests/test_margins.py``).
   * - R5
     - high
     - The rule reader asked the JSON for M2 rules, which it keeps under ``Mn_*``, and the running decks print values from variables.
     - Map M2.x to Mn_x, check each value against the literal of ``sg13g2_maximal.drc`` (or, where that deck has none, the rule's comment in the running deck), and read M2.c1 from the maximal deck.
     - ``tests/test_rules.py``: every used rule resolves; garbled, missing, disagreeing and nokit cases stop with the rule's or the path's name.
   * - R6
     - medium
     - An NWell edge from NW.c, NW.e, pSD.i and pSD.j alone puts NMOS 0.30 um from it, which fails NW.d (0.31 um) in every logic cell.
     - NMOS side from NW.d and pSD.j, PMOS side from NW.c and pSD.i; N to P diffusion at least 0.62 um.
     - ``tests/test_slice.py::test_sides_are_not_swapped`` and the hand calculation; signoff ``drc`` on every drawn cell.
   * - R7
     - medium
     - S and SN are both self-symmetric, but only one pin column lies on the axis.
     - S and SN pins on the two columns beside the axis, mirror images of each other; the balance bench reports S against SN.
     - ``tests/test_mirror.py::test_select_pins_sit_beside_the_axis``; the balance bench's S/SN figure, held by the project's rows ``balance_sdmlp_select`` and ``balance_sdmlps_select``, met at 0.52 % and 0.53 % since the select stubs (Y1). The pins are beside the axis but on different tracks, which stays listed (``plan:tests:sdmlp_select_pins``).
   * - R8
     - medium
     - A budget of 40 runs per cell and corner misses the kit's mux4 (98 decks per corner); characterisation and signoff had no line in CI's time.
     - Budget by CPU per timing group on the kit's 7 x 7 grid; CI prints each stage's time.
     - CI's printed stage times, gathered in ``doc/budgets.md``: characterisation of the whole library at both corners took 241 s of wall time on 8 cores.
   * - R9
     - medium
     - Importing gdsfactory with ihp-gdsfactory takes about 26 s a process, so one script per cell costs minutes.
     - One driver process (``axrail.layout.gds``) imports once and builds every cell.
     - The ``layout`` stage time that ``.ci/run`` prints.
   * - R10
     - medium
     - Magic's capacitance moves by up to 0.8 % with orientation, half of the 2 % target.
     - Extract each dual-rail cell as drawn and mirrored and report the worse; at most 1 % for the artefact; the cut-Outbar fault makes at least 4 %.
     - The balance bench on both orientations (0.000 % on Out against Outbar in each, ``doc/balance.md``) and the cut-Outbar fault, which signoff's ``faults`` check catches (the patched cell gave 5.7 % when extracted with ``signoff extract`` on its own).
   * - R11
     - high
     - A gate contact's poly pad is 0.30 um wide on a 0.13 um line. At the 0.31 um series pitch a centred pad is 0.095 um from the next line against Gat.b 0.18 um, and two staggered pad rows would need 0.92 um between the diffusions where the slice has 0.62 um.
     - Pads are drawn off-centre, flush with their line on the uncontacted side, all on one row, and the pitch grows where a pad faces a line (0.48 um) or a pad (0.65 um), read from the rule table (``axrail/layout/place.py``).
     - ``tests/test_place.py``: the series pitch, the shared-contact pitch, a pad beside a line and two pads facing, each against a hand calculation and each 5 nm under refused by a KLayout Gat.b or Cnt.f check of the drawn shapes; signoff ``drc`` on every rebuilt cell.
   * - R12
     - medium
     - Contact columns drift against the 0.48 um pin grid, and a contact column 0.09 um from a pin column put another net's Via1 Metal2 pad over the block's Metal2 on the pin column, which a reservation by column index lets through.
     - Pin columns and the cell's sides are reserved as geometric bands, M2.b plus half of the block's Metal2 wire either side of the column, which no other net's Metal2 or Via1 pad may enter, and a pin is placed only where the block's Via1 can land.
     - ``tests/test_route_grid.py``: a Via1 on a contact column 0.09 um from a pin column refused, Metal2 across a reserved band refused, and the band's width against the rules; signoff ``lef`` on every cell.
   * - R13
     - medium
     - With router columns 0.255 um apart, Metal1 on neighbouring columns is 0.045 um apart without sharing a node, so costs on shared nodes never see the conflict.
     - Each move claims its drawn metal's neighbourhood, costs are charged on overlapping claims, every net is ripped up and rerouted each pass for at most 30 passes, and a cell with an overlap left stops with the nets' names.
     - ``tests/test_route_grid.py::test_metal1_on_columns_0_255_apart_conflicts`` and ``test_conflict_just_past_the_space``; ``tests/test_route.py`` (a net blocked by the first order and freed, a grid with no solution stopping with both nets' names, via pads conflicting without a shared node, identical runs). axrail_mux4_1 routes clean since the changes of M1 to M3.
   * - R14
     - medium
     - In a schematic deck, pre-discharge devices and the inverter's NMOS at 0.15 um cut the tt cycle from 25.9 to 20.3 fJ and sped select rise to Out rise at ss from 103.6 to 84.9 ps, so a rule that bounds only that delay admits them, while select fall to Out fall at ss grew from 210.5 to 364.7 ps.
     - The sweep admits a candidate only if its select rise to Out rise, its pre-discharge from select fall to Out fall and the hold of node x, all at ss into the bench's load, are each no worse than the present sizes give (``axrail.studies.sweep``).
     - ``tests/test_sweep.py``: each delay bound and the hold bound with a candidate 1 ps worse and 1 ps better, the least energy picked with the candidates in both orders, and a candidate whose run fails, which fails the sweep.
   * - R15
     - high
     - Everything but characterisation took 32.5 minutes of CI on 8 cores (e61b8c2) and the plan gave characterisation 13 minutes on 2 cores, so the 45 minute budget on 2 cores failed before any cell was added, and the budget row named a 2-core measurement that had not been made. The 2-core run of d12197f took 6,040 s.
     - Stage budgets on 2 cores that add up to 45 minutes, with the cost of a timing group for cells added later (``doc/budgets.md``). Repeated work cut: tests read what the stages built, ``make test`` runs no stage again, the router and the floor search do the same work faster, the kit's LVS and the setup runs use every core, the fault swap_s_ip1 judges its one cell, and characterisation costs about 10 s of CPU per group and corner instead of about 50. CI prints each stage beside its budget.
     - The 2-core run of ``.ci/run`` on a clean clone of d213e27 pinned with ``taskset -c 0,1``, green in 2,281 s (``doc/budgets.md``), and the stage table that every ``.ci/run`` prints; ``tests/test_budgets.py`` for the table's reader.
   * - S1
     - high
     - The SDMLp cell inverts, but the plan's tiler reads Out as the true rail. A schematic deck of f = a ? b·c : d gave the wrong value in 8 of 16 input cases at tt (``make review``, ``tiler_polarity``), and no planned check compares the block with its function.
     - Ip1 and Ip2 take each child's complement rail and Ip1N and Ip2N its true rail, so Out is the node's value (all 16 cases right in the same deck); the tiled block is simulated against its truth table. Written in ``doc/tiler.md``.
     - signoff rows ``tiler_truth_table`` and ``routed_truth_table`` at tt and ss, over every input of the proof case, and the fault ``tiler_first_wiring``, which wires the plan's first polarity and must fail the first row.
   * - S2
     - high
     - Upper-level selects fall through one more gate than the bottom level's. In a schematic deck a parent select 60 ps late gave a second rail rise in 8 of 16 cycles at tt (``make review``, ``select_fall_order``), and only the rising cascade was to be timed.
     - The same gating cell on every level, the bottom one included; after routing, timing at tt and ss shows each parent's select low before any child rail falls. Written in ``doc/tiler.md``.
     - The fall margins of ``axrail.block.margins`` at tt and ss on the routed SPEF, compared edge by edge with the same margins measured by the routed block's bench (``doc/block.md``); ``tests/test_margins.py`` holds a select falling 1 ps after and 1 ps before a child rail, in both orders of listing.
   * - S3
     - medium
     - Energy per cycle did not say whether input and select drivers count. At tt the select pins took 5.0 fJ a cycle beside 12.3 fJ from the cell's VDD (``make review``, ``select_energy``), so a VDD-only bench favours SDMLp and misleads the sizing sweep.
     - Energy is that from the cell's VDD plus that delivered into every input and select pin over a whole cycle, for both styles and in the sweep. Written in ``doc/energy.md``.
     - The bench ``energy`` (``doc/energy.md``), run by signoff at tt and ss, counts the drivers' energy into every input and select pin, and ``make least-energy`` (``axrail.studies.sweep``) counts the same for every candidate; ``tests/test_sweep.py`` checks that the sweep drives each candidate with the bench's own sources.
   * - S4
     - medium
     - The plan made bare literal nodes into wires, against the rule that every non-terminal node is one SDMLp cell, and a wired pair held for two cycles has no rail rise in the second. Found by reading; no simulation serves before the tiler exists.
     - Every non-terminal node is a cell, a literal node taking tie outputs as data; only complement nodes are shared. The brute-force count follows the same rule. Written in ``doc/tiler.md``.
     - ``tests/test_tiler.py::test_a_literal_node_takes_the_ties`` and the brute-force count over every order; the proof case's node of d is a literal node, and its pair rises once a cycle in the benches.
   * - F1
     - high
     - A seeded draw of layout changes lengthened one Metal2 shape on the xbar side of axrail_sdmlp_1 by 0.555 um (x/xbar 2.9 %, Ip1/Ip1N 4.5 %) and one Metal1 shape of x by 0.37 um (x/xbar 7.4 %). Both passed, because no row read the balance bench's figures for pairs other than Out/Outbar and S/SN.
     - A row of at most 2 % for every pair that a cell's SPICE declares with ``* pair``: Ip1, Ip2, x and p of axrail_sdmlp_1, and D, n and m of axrail_pdbuf_2 (``signoff/axrail.toml``).
     - The new rows, run by signoff on both orientations (all at 0.000 %), and the fault ``lengthen_x`` (``tests/faults/lengthen_x.patch``, one Metal1 shape of x 0.3 um longer, x/xbar 5.1 % when extracted on its own), which signoff's ``faults`` check catches in ``spec:balance_sdmlp_x``.
   * - F2
     - medium
     - The balance benches named ``build/gds/mirrored``, so under ``signoff run -D gds=DIR`` the mirrored side was not the layout under test.
     - The benches extract ``$gds/mirrored``, which signoff fills in from the ``gds`` variable.
     - ``signoff sim signoff/axrail.toml balance_sdmlp -D gds=DIR`` on a folder holding the lengthen_x layout and its reflection extracted ``DIR/mirrored`` and gave x/xbar 5.14 %.
   * - F3
     - high
     - ABC read each one-cell Liberty file as a library of its own and refused it, so synthesis of ordinary RTL failed on the library.
     - ``views/lib/axrail_tt.lib`` and ``views/lib/axrail_ss.lib`` hold every logic cell, written by ``axrail.models.liberty`` from the same runs and held by ``[[rebuilt]]``. The dual-rail cells axrail_sdmlp_1 and axrail_pdbuf_2 are ``dont_use`` there. The block flow reads the tt file.
     - ``tests/test_synth.py``: the library holds every cell file's group, only the paired cells are ``dont_use``, and the writer refuses cells of other grids or no cells; signoff's ``rebuilt`` check; ``make block``.
   * - F4
     - high
     - Once the files were joined, ABC could not map without a NAND2 or NOR2 ("cannot detect the AND2, NAND2, OR2, and NOR2 gate").
     - axrail_nand2_1 and axrail_nor2_1 are drawn, characterised and used in the routed block.
     - ``tests/test_synth.py::test_abc_maps_ordinary_logic`` (yosys and ABC map ``tests/cases/synth/vote.v`` onto the tt library with no ``dont_use`` cell) and ``test_mapped_netlist_computes_the_function`` (Icarus runs every input on the mapped netlist and the cells' Verilog); every signoff check on both cells.
   * - F5
     - medium
     - LEF pin and obstruction rectangles were written unmerged (axrail_mux2_1's pin S had seven overlapping Metal1 rectangles).
     - Each layer's shapes are merged per pin and per obstruction and cut into rectangles that do not overlap (``axrail.layout.geometry.rectangles``).
     - ``tests/test_lef.py``: every written pin and obstruction layer of every cell covers exactly the union of the drawn shapes with no overlap; signoff's ``lef`` check.
   * - F6
     - medium
     - LEF carried no antenna figures, so the block's antenna check proved nothing.
     - ``ANTENNAGATEAREA`` for every input and ``ANTENNADIFFAREA`` for every output, and for an input that reaches diffusion, traced from the drawn shapes (``axrail.layout.antenna``).
     - ``tests/test_lef.py``: axrail_inv_1 against a hand calculation (A 0.195 um2, Y 0.825 um2), every pin's gate area against W times L of the netlist; the block's antenna checks (0 violations).
   * - F7
     - medium
     - The three-state disable arcs were timed by our own definition (a 10 kOhm pull and 10 % of the supply), which nothing had checked. Run on the kit's sg13g2_ebufn_2 it disagreed in sign with the kit's release from high, and our own disable cell_fall tables went down to -1.56 ns (axrail_ebufn_1 at ss), because the output under the pull moved before the enable's midpoint.
     - A disable delay now runs from the enable's midpoint until the current the cell drives into the pull, read with its sign, first falls to 10 % of its held value, and the characteriser stops on a release before the midpoint. ``axrail.studies.neighbours`` reads a three-state output's kit table at the load plus the pin's capacitance.
     - ``make disable-arcs`` runs the definition on sg13g2_einvn_2 and sg13g2_ebufn_2, and ``tests/test_disable_arcs.py`` holds each ratio to the kit's Liberty within 1.414 either way and each swapped edge outside it. Release from low holds at tt and ss (1.21 to 1.34). Release from high misses and is listed (``plan:liberty:disable_arcs``).
   * - F8
     - medium
     - klayout-pex gave 0.64 of Magic's capacitance on Out and Outbar, untraced, and ``axrail.studies.pex_compare`` allowed 0.55 to 1.25.
     - Traced by a hand calculation from the kit's Magic coefficients (``axrail.layout.wirecap``) and two-line runs of both tools: klayout-pex 0.6.12 applies half of the sidewall coefficient that Magic 8.3.629 applies whole. ``axrail.studies.pex_compare`` adds half of the hand sidewall back to klayout-pex's figure and holds it to 0.95 to 1.10 of Magic's, which stays right when the layout moves the sidewall share (1.03 on the 9.12 um and the 8.16 um layouts).
     - ``tests/test_pex_compare.py`` (a case just inside and just past each limit, a factor of 2 in either tool, a tool that applies the whole sidewall, a swapped net) and ``tests/test_wirecap.py``; ``make pex-compare`` in CI; ``doc/balance.md``.
   * - F9
     - medium
     - The tap-policy check in ``block/platform/tapcell.tcl`` had no test.
     - The check is the proc ``check_tap_policy`` in ``block/platform/tap_policy.tcl``, which ``tapcell.tcl`` sources. It also stops a block without rows.
     - ``tests/test_tap_policy.py``: OpenROAD on hand-placed rows, with a row lacking either end tap, taps 36.5 um and 36.001 um apart, a bad first or second row, and no rows, each of which stops the run, and taps 36.0 um apart, which pass.
   * - F10
     - medium
     - The kit's KLayout LVS row took the rails' labels from the tap, so it could not see a VDD or VSS label of the logic cell moved onto another net.
     - ``axrail.studies.kit_lvs`` keeps every label and requires each VDD or VSS label of the logic cell to touch the metal joined to the tap's rail of the same name.
     - ``tests/test_kit_lvs.py``: VDD or VSS moved onto Z, onto an unnamed internal net, onto the other rail, off all metal and 1 nm below the rail, each of which fails.
   * - F11
     - low
     - README said that Verilog, Liberty and datasheets were still to come.
     - README describes what is built.
     - Read against ``views/``.
   * - M1
     - high
     - With every port's band across the whole row, a pin column refuses all other Metal2, so nets cross it on the two or three free Metal1 tracks only. axrail_mux4_1 left A0 without a column the block could reach at every placement tried up to 16.8 um, and axrail_mux2_1, axrail_mux2_2 and axrail_ebufn_2 routed only with their gates at least 0.72 um apart.
     - Metal2 over any pin column pays a toll in every pass, so the router keeps columns free where it can. A port whose band across the row leaves the other nets unroutable keeps a band from its landing to one edge instead, and lands on that half of the pin tracks, so the block's vertical Metal2 still leaves the pin in a straight line. The dual-rail cells keep the rule of the whole row and no toll, because the toll moved SN's trunk in axrail_sdmlp_1 and took S against SN from 9.0 % to 14.0 % apart.
     - ``tests/test_route_grid.py`` (the toll, the two halves of the pin tracks, the block wire and the reserved band toward each side); signoff ``routed`` on the block, where OpenROAD reaches every pin. axrail_mux2_1 went from 5.28 to 4.32 um and axrail_ebufn_2 from 6.24 to 4.80 um (``make views``).
   * - M2
     - medium
     - Above 10 columns the order search is greedy. On axrail_mux4_1 it interleaved the two AOI22, so the internal node n0 ran across the other AOI22, and that order did not route.
     - A subcircuit may give its columns' order (``*.ORDER``). The synthesiser keeps that order, turns each column for the fewest diffusion breaks, and breaks ties by the placed width and then the wire length along x.
     - ``tests/test_netlist.py`` (an order that leaves out, repeats or invents a device, or pairs two NMOS, stops the read) and ``tests/test_order.py`` (a given order keeps its columns and shares diffusion, and the narrower of two equal sharings wins).
   * - M3
     - medium
     - One S0 inverter fed both AOI22 of axrail_mux4_1, so S0 and S0n both crossed the whole cell, and no order we tried routed with that circuit.
     - A second S0 inverter beside the second AOI22 drives its own S0m, so only S0 crosses the cell. It costs two transistors.
     - ``tests/test_static.py::test_mux4_routes`` (11.04 um) and ``test_mux4_first_order_is_freed_by_negotiation`` (the fixed order blocks S0m, negotiation frees it); signoff on axrail_mux4_1.
   * - M4
     - high
     - The platform's power grid drops a Via1 stack onto every rail under each TopMetal1 stripe, whose Metal2 pad lies 0.175 um from a cell's Metal2 on the track beside the rail, under M2.b. Once axrail_einvn_2 used that track, signoff's ``routed`` check found the violation at (33.66, 60.25) in the block.
     - ``block/platform/stripe_keepout.tcl`` fills the rows under each stripe, with 0.21 um to spare, with fixed fill cells before placement, so no logic cell lies under a stripe. Keeping Metal2 off the two tracks in every cell instead cost up to 1.44 um of width (axrail_einvn_2 at 5.76 um) and 16 minutes of drawing.
     - signoff ``routed`` on the block (KLayout DRC clean, LVS matching); ``doc/block.md``.
   * - B1
     - medium
     - In the routed block the rails of a pair run to mirrored pins of their reader, at distances that the placer sets. With the cells left to the placer the worst pair, n3_out against n3_outbar, differed by 79 % of its mean in routed wire capacitance, against our target of 5 %.
     - In part. ``block/platform/tiled_place.tcl`` fixes the tiled part's cells and select buffers on one axis before placement, from the rows the tiler writes, which brings the worst pair to 34 % (f against f_n). ``doc/block.md`` names what would close the rest: a free track beside each rail, routing each pair as a pair with our own router, and trimming the lighter rail from the SPEF.
     - ``make block`` prints every pair through ``axrail.block.pairs`` (``tests/test_pairs.py``); ``tests/test_tap_policy.py`` runs the placement on hand-made rows; the signoff row ``routed_pair_balance`` judges the worst pair, and its miss stands in ``signoff/pending`` (``axrail:spec:routed_pair_balance``).
   * - B2
     - high
     - OpenSTA timed a level clock's rise through a lower level's gate from its S pin, a path that cannot switch because that gate's A1 is still low when CLK rises, and ``-rise_to`` on an internal pin found no path at all without an error.
     - Each rise path is held to pin A1 of every gate from the bottom level up, each fall path to its own gate's S pin, the arcs that cannot switch on the edge timed are disabled, and each query uses ``-rise_through`` or ``-fall_through`` on the pin; every reported path is checked for its edges and pins.
     - ``tests/test_margins.py`` (a path through the wrong gate pin, a missing query, a garbled report) and the agreement within 21 ps with the routed block's bench (``doc/block.md``).
   * - Y1
     - high
     - S and SN of axrail_sdmlp_1 ran on trunks with different surroundings, 9.0 % apart in extracted capacitance against the 2 % bound, and those of axrail_sdmlps_1 13.96 % apart.
     - The mirror flow adds mirrored stubs to the lighter of every self-symmetric pair, sized by an estimate that follows Magic's model (``axrail/layout/stub.py``): 0.52 % and 0.53 % after extraction. axrail_sdmlps_1 balances only from 12.00 um.
     - signoff rows ``balance_sdmlp_select`` and ``balance_sdmlps_select``, drawn and mirrored; ``tests/test_stub.py`` (S lighter, SN lighter, room 5 nm short of the tolerance).
   * - Y2
     - medium
     - The kit's KLayout LVS reports axrail_sdmlps_1 mismatched: its comparer pairs the layout's qbar with the schematic's pbar, two nets that differ only in the order of their stack's gates, and cannot recover.
     - None in the cell, whose stack nodes are shared diffusion with no metal for a label. ``make kit-lvs`` runs it as a listed miss that fails if it ever matches, and signoff's lvs stands in.
     - ``tests/test_kit_lvs.py`` (the netlists match once the four nodes are named and mismatch when the names are swapped, a listed miss that matches fails, and the labelled rows of L2); ``plan:kit_lvs:axrail_sdmlps_1``.
   * - L1
     - medium
     - ``plan:block:pair_balance_row`` said, as a 'tool:' row, that signoff could not judge the worst routed pair, because a command bench must read one cell's extracted netlist. A deck bench's post script has no such condition, and a row on ``routed_proof.pairs_worst_pct`` validates and prints the miss.
     - The bench ``routed_proof`` runs ``axrail.block.pairs`` on the block's SPEF as its post script, and the row ``routed_pair_balance`` holds the worst pair to 2 %, the cells' own bound. It is open at 33.94 % under its own key, into which ``plan:block:pair_balance`` is folded, and the false row is gone.
     - ``signoff run`` (the row read 33.94 % at tt and ss with ``--only spec`` on commit f0bed20); ``tests/test_pairs.py`` (a missing, a garbled and a truncated SPEF and a missing net each exit 1 and print no figure); ``axrail:spec:routed_pair_balance``.
   * - L2
     - medium
     - The kit's LVS miss of axrail_sdmlps_1 stood in ``signoff/pending`` as a 'tool:' row, which is for signoff alone, though the kit's KLayout LVS is a run of ours. Labels on the four stack nodes, the usual remedy, had not been tried.
     - Labels were tried. Each stack node is PMOS diffusion between two gates with no contact, and the kit's deck attaches text to metal and NWell only, so labels over the diffusion change nothing. With a contact, a Metal1 square and a label on each node the kit's run matches, but a legal contact at q and qbar needs the cell drawn again (its Metal1 would lie 25 nm from the x strap against M1.b). The row is a listed miss without the prefix and says what was tried.
     - ``tests/test_kit_lvs.py`` runs the kit's LVS on three altered rows (labels alone: the same mismatch; contacts and labels: match; p and q swapped: mismatch); ``make kit-lvs`` fails if the cell ever matches; ``plan:kit_lvs:axrail_sdmlps_1``.
   * - L3
     - medium
     - ``axrail.block.pairs.worst`` returning the first pair's share instead of the worst still passed ``tests/test_pairs.py``, and the same mutation went unseen in ``tiler.least_order``, the tie rule of ``sweep.least``, the greater of S and SN in ``sweep.candidate``, the screening's tie past the first side state and the level drive's chain length.
     - A test with unequal values in both orders, and a tie where the code has a tie rule, for every pick of a worst, least or greatest in the checks and measurements, and for the layout's own picks (the order search's fewest breaks, the gate track, the pin columns' ranking and cost, the stub's cut). Each test was shown to bite by applying the take-the-first mutation to a scratch copy. No check or measurement picked wrongly. Two layout tie rules did: float rounding gave the upper of two tracks equally near the NWell edge and the upper of two pin columns equally near a terminal, and both distances are now rounded. No committed view changed, since no drawn cell meets either tie. The readers behind the picks refuse what they read wrongly before: ``characterise.number`` fails on a figure that is not finite, and ``read_points`` needs each run's settled line.
     - ``tests/test_pairs.py::test_the_worst_pair_in_either_order``, ``tests/test_sweep.py`` (tie, slower select), ``tests/test_characterise_cost.py`` (screening tie, slowest point by point, enable and disable arcs), ``tests/test_tiler.py`` (least order, chain length), ``tests/test_dynamic.py``, ``tests/test_neighbours.py``, ``tests/test_liberty_corners.py``, ``tests/test_datasheet.py``, ``tests/test_wirecap.py``; ``tests/test_order.py``, ``tests/test_devices.py``, ``tests/test_wiring.py``, ``tests/test_stub.py``; the readers' cases in ``tests/test_characterise_cost.py``.
   * - L4
     - medium
     - ``test_routed_block_at_tt`` accepted any margins. ``sweep.read_pair`` searched with a pattern, so a line from which ngspice had dropped a failed measure, or a ``nan``, was read. ``doc/disable_arcs.md`` was rewritten by ``make disable-arcs`` straight into ``doc/`` and held by no ``[[rebuilt]]`` entry.
     - The routed test needs a zero exit, a least margin of at least zero, the edges of the table in ``doc/block.md`` and each margin within 0.2 ps of its STA tt column. ``read_pair`` takes exactly one line of two finite figures. The disable-arcs note is written under ``build/disable_arcs`` and copied by ``make disable-arcs-doc``, and a ``[[rebuilt]]`` entry compares the two.
     - ``tests/test_margins.py::test_routed_block_at_tt`` (one table value moved by 0.3 ps fails it); ``tests/test_sweep.py::test_a_missing_or_garbled_output_fails`` (8 cases) and ``test_a_run_that_printed_no_figure_fails_its_candidate``; signoff ``rebuilt`` on ``doc/disable_arcs.md``.
   * - L5
     - medium
     - The rise and fall margins read each rail at its driver's Out pin, in STA and in the routed deck, so the wire from the driver to its reader was left out, and the routed deck probed the select at the select buffer's output.
     - Both take each rail at the parent's own input pins. The rise margin takes the latest arrival over the parent's pins that read the rail and the fall margin the earliest, so the reader that gives the smaller margin counts in each. A parent that reads one rail of a child, or neither, fails. The margins moved by 0.1 ps at most (145.2 and 128.2 ps at tt on commit f0bed20).
     - ``tests/test_margins.py`` (two readers with unequal arrivals in both orders, a wrong driver before a reader, a rail with one reader or none); ``tests/test_tiler.py`` (ngspice runs of two readers in three orders); ``tests/test_routed_deck.py`` (reader nodes, a pin on the wrong net, all eight pairs of the built deck probed at readers); the table in ``doc/block.md``.
   * - L6
     - high
     - The platform copy named ``axrail_mux2_1`` as ABC's input driver. The flow's own synthesis step on our 8 x 8 multiplier (``tests/cases/flow_synth``) stopped in ABC: ``sclBufSize.c``, ``Bus_ManReadInOutLoads``, assertion ``p->pPiDrive->n_inputs == 1`` failed. The block never showed it because ABC has nothing to map there.
     - ``ABC_DRIVER_CELL = axrail_buf_1`` with ``MIN_BUF_CELL_AND_PORTS = axrail_buf_1 A X``. The platform copy is one Makefile recipe that ``make block`` and ``make platform PLATFORM_COPY=DIR`` share.
     - ``tests/test_flow_synth.py`` runs the flow's ``synth`` target on a platform copy over the multiplier: at least 500 cells (1,514 on commit 196ad01), only usable cells of the tt library, and every product right over all 65,536 operand pairs. With the old driver set back in the working tree both flow tests failed, quoting the assertion.
   * - L7
     - low
     - ``doc/energy.md``, ``doc/tiler.md``, ``doc/block.md`` and ``doc/least_energy.md`` named their runs by command only, so a reader could not tell which layout and models made a figure.
     - Each figure names the commit of the run that made it. The sweep's report names its commit in its first line, marked where ``axrail/`` or ``cells/`` differed from it.
     - ``tests/test_sweep_commit.py`` (a commit named, a changed cell marked, a change elsewhere not marked, no repository fails); the notes themselves.
   * - L8
     - low
     - The docstring of ``tiler.chain_length`` said the buffer's slowest edge while the code and ``doc/tiler.md`` take the faster. ``doc/select_symmetry.md`` gave the select pins' difference as 6.9 % over S where the project gives differences over the mean (6.6 %).
     - Both mended. The select difference is read from the tt Liberty of commit d213e27 (5.468 and 5.843 fF).
     - ``tests/test_tiler.py::test_level_delay_takes_the_slowest_evaluation_over_the_faster_buffer_edge``; the note.
   * - L9
     - medium
     - ``axrail/`` held 37 flat modules, so the flow did not show in the folders, and a walk of ``mirror.synthesise`` entered ``static.py`` seven times, because it held device drawing, the routing grid, pin placement and the route orchestration.
     - Subpackages by the data flow: ``axrail.layout``, ``axrail.models``, ``axrail.studies``, ``axrail.tiler`` and ``axrail.block``, with one ``ROOT``. ``static.py`` is split into ``planning`` (floors and the narrowest-first order), ``devices`` (diffusion, contacts, gates and straps), ``access`` (pin columns and landings), ``wiring`` (grid, routing order, pads and notches) and ``static`` (the static cell). A walk of ``mirror.synthesise`` now enters ``static.py`` only on the branch for a cell without pairs, and each of the other steps' modules at its own step of the mirror flow.
     - Every view regenerated from the moved package equals the committed one but for the generator line that names the moved module; pytest; every command line of the Makefile, ``signoff/axrail.toml`` and the fault patches runs in ``.ci/run``.
   * - L10
     - medium
     - ``plan:next_release`` named the whole next release in one row, while the plan lists its cells one by one and the kit's four other corners, so no row could be removed as a cell landed.
     - A row in ``signoff/pending`` for each cell and corner of the second release and for each of its plan faults not built yet (R18, R19; R16 and R17 stand in the rows of the cells and the level drive that they concern). Each is removed by the issue that builds it.
     - ``signoff/pending`` (``plan:cell:*``, ``plan:corner:*``, ``plan:fault:*``).
   * - C1
     - high
     - Between the kit's loads 1 and 23.4 fF, OpenSTA gave axrail_inv_1's rise 96.9 ps; transistors, 116.2 ps (329.4 ps, 5 fF, tt).
     - Our own index: loads 1 to 300 fF, ratio about 2.2; transition 42.4 ps added.
     - Signoff rows ``between_loads_CELL``.
   * - C2
     - high
     - einvn_2's fall (18.6 ps, 1 fF, tt): table 37.09 ps, settled cell 39.32 ps; Z's tables as OpenSTA reads them up to 11.5 % slow.
     - Each edge from its operating point; Z's index adds its own capacitance.
     - Rows ``first_point_CELL``, ``index_loads_CELL``.
