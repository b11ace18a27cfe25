Design review: cases of the second review of the plan
=====================================================

Cases found by reading the plan and the specification (second review). Each entry says whether the
case held for the plan, what was run to show it, and where the project now holds it.

1. SET_B and RESET_B recovery/removal conditions the wrong way round
--------------------------------------------------------------------

Held for the plan. Section 4 gave RESET_B ``when`` !D and SET_B ``when`` D, while section 6 releases
RESET_B with D = 1 and SET_B with D = 0, the only states in which a late release changes Q.
Fixed in cellset.yaml: RESET_B recovery/removal ``when`` "SET_B&D" (``sdf_cond`` rst_d1), SET_B
``when`` "RESET_B&!D" (``sdf_cond`` set_d0). ``tests/test_side_states.py::test_when_holds_in_deck_side_levels``
checks that each ``when`` is true in the side-pin levels that every deck point holds around its events.
The same rule for ``odcw lint-lib`` stands in the ``plan:command/lint-lib`` row of signoff/pending.

2. STROBE->Q delay not split by mode
------------------------------------

Not built yet: the strobe-capture cell and its delay tables stand in signoff/pending
(``plan:cell/odcw_strbcap_1``), whose row states the rule: STROBE->Q and D->Q delay per mode, each with
its ``when`` and ``sdf_cond``.

3. Mode-pin setup/hold to one STROBE edge lets a runt internal strobe pass
-------------------------------------------------------------------------

Not built yet: the ``plan:cell/odcw_strbcap_1`` row states the rule: RDEN and PGMEN setup to STROBE
rise and hold to STROBE fall, for both directions of each mode pin.

4. Asynchronous set/reset pulse width not required at both clock levels
-----------------------------------------------------------------------

Held for the plan. Shortest simulation: odcw_dfsr_1 at tt_025C_1v80, RESET_B slew 10 ps, RESET_B low
pulses on a 10 ps grid of widths: the least width that resets Q was 280 ps with CLK low and 340 ps with
CLK high (with CLK high the closed master must flip too); SET_B: 130 ps with CLK low, 110 ps with CLK
high. ``tests/test_built_figures.py::test_reset_width_differs_by_clock_level`` keeps the case: a 300 ps
RESET_B pulse resets with CLK low and not with CLK high.
Fixed in measure.py: each SET_B and RESET_B width probe runs at CLK low and at CLK high and passes only
if both pass, so the written width is the larger; ``odcw verify`` runs both levels at V +- (res + 5 ps).
