Input reflection, attempt 2: off-state shunt lowered
====================================================

The off-state shunt went from 170 ohm to 150 ohm. The off-state
reflection of core_match fell from 0.519 to 0.484 at slow_cold, so the
off-state row is met, and the on-state reflection fell from 0.246 to
0.242 at slow_hot, still over the 0.18 line. The change was kept.
