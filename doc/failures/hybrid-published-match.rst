Hybrid: published form misses the return-loss budget
====================================================

The hybrid was first modelled in its published form (every element of
equations (17) to (20) at 5.6 GHz, L1 || C2 kept at the ring nodes) with
Q-12 inductors, cap_cmim at plus and minus 10 % and rppd at plus and minus
10 %. Input return loss fell to 10.9 dB and output return loss to 10.0 dB
at the band edges, against the 12 dB budget of the hybrid alone, and the
through loss reached 5.5 dB.

The fix follows the simplification of "A Novel Broadband Microwave
Lumped-Element Quadrature Hybrid MMIC" (Section III.C). The L1 || C2 pairs
at the input and high-pass nodes are removed, which saves two lossy
inductors, and the phase units are retuned to compensate the changed ring
slope. The sizer chooses alpha 0.88 (between the 0.9 and 0.8 rows of
Table 1), a ring centre of 5.71 GHz and unit centres of 4.65 GHz (high-pass
T) and 4.88 GHz (low-pass pi). The worst input return loss is now 16.5 dB
and the worst loss 4.94 dB.
