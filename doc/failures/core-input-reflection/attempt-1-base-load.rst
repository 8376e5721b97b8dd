Input reflection, attempt 1: first-base load cut back
=====================================================

The extraction put 102 fF on the first-stage base (b1), most of it the
bottom plates of the input and feedback DC blocks and the widened base
lines. The base lines were cut back to the cell's own strip, the feedback
block was turned so that its bottom plate faces the feedback resistor,
and the input block went from 7.4 pF to 3.8 pF.

The b1 load fell from 102 fF to 66 fF. The on-state reflection of
core_match fell from 0.258 to 0.246 at slow_hot and from 0.233 to 0.224
at tt, still over the 0.18 line. The change was kept.
