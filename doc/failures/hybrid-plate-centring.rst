Hybrid: bottom plates of the series caps shift the Q path
==========================================================

The cap_cmim model holds no plate parasitics, and the hybrid is never
drawn, so the first cut simulated its series caps without them. The Metal5
plate of each high-pass T cap (CH, 33.14 um square) has about 12 fF to
substrate, and both land on the Q path (the T's inner node and hyb_q).
In the sizer model they delay the Q output by 1.1 degrees at 6 GHz and
1.7 degrees at 8 GHz against I, with every other plate on ground or shared
by both paths.

The plates are now in chuq_hybrid as cparasitic, from the kit's Metal5 to
substrate figures and the 0.6 um Metal5 enclosure of the MIM. The first
search with them in the sizer model left the sparam bench 2.82 degrees from
quadrature at slow_cold with no mismatch, worse than before. The search cost
was set by the loaded amplitude bound (0.75 dB against 0.60 dB), which the
unit centres hardly move, so the phase network was never centred. The phase
into 50 ohm at every corner is now added to the cost. The new centres
(alpha 0.88, ring 5.68 GHz, high-pass T 4.73 GHz, low-pass pi 4.80 GHz)
give 2.28 degrees at worst over the four corners without mismatch, and
3.64 degrees with it.
