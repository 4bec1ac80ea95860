Design review: cases from the second review of the plan
=======================================================

Cases found by reading the plan (*duty-drift: architecture*) and the specification; each is
entered here in the project's words with what was done about it. The findings of the first
review (R1-R14) and the tests that show their fixes stand in ``DESIGN-REVIEW.md``.

Case 1: the derate leaves no room for aged slew
-----------------------------------------------
A late cell-delay derate scales the pad's delay but hands the next stage the fresh output
slew. At the grid point that sets the derate, fresh delay times derate equals the aged delay
exactly, so the slower aged edge into the core gate makes the end-of-life path longer than the
derated fresh path: the rule "never optimistic" is broken on exactly the paths that matter,
and a pad-ring netlist whose paths sit elsewhere on the grid hides it with the margin of the
maximum ratio.

Status: not built yet (no SDC is written). The rule is part of the description of the SDC row
in ``signoff/pending`` (``duty-drift:sdc``): each derate includes an allowance for the delay
that the aged output slew adds downstream, and the timed-path netlist exercises the grid point
that sets each derate.

Case 2: a resumed build can merge pads of different age points
---------------------------------------------------------------
Fragments and make targets were named only by kit, pad and corner, so a run stopped after two
pads and resumed with another eta or other probabilities would merge pads aged under different
conditions under one header.

Status: fixed. Every netlist and Liberty fragment carries the hash of its age point (corner,
stress temperature, lifetime, pin probabilities, eta and the kit's NBTI constants and oxide
thicknesses; ``duty_drift/agepoint.py``) in its first lines and in the library ``comment``.
``duty-drift merge`` refuses fragments whose hashes differ, in either order
(``tests/test_liberty.py::test_merge_refuses_other_age_point_hash_in_both_orders``), and the
hash changes with each input (``tests/test_kit.py::test_age_point_hash_follows_each_input``).
Every fragment target of the ``Makefile`` depends on ``agepoints/default.toml`` and the kit
file, so a changed age point remakes every fragment of that kit.

Case 3: the sky130 pending row can never clear
----------------------------------------------
sky130's sign-off needs about four CPU-hours, more than CI's 120 minutes on two cores, so a
row that waits for CI to carry it never clears and no release could be cut; and a committed
verdict is not tied to the sources, so a later change would leave an old pass standing.

Status: not built yet (sky130 is not characterised in this slice). The rule is part of the
row ``duty-drift:signoff:sky130_pads`` in ``signoff/pending``: the row closes on a full
``SIGNOFF PASS`` of ``make signoff-full`` recorded with hashes of the sources, netlists,
Liberty and limits, and CI fails when any recorded hash differs from the tree.
