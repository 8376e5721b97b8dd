Hybrid: phase units on the wrong ring outputs
=============================================

With the high-pass T on the output of the high-pass arm and the low-pass pi
on the output of the low-pass arm, the two output paths differ by 270
degrees at the centre and the sizer model read a quadrature angle near
0 degrees across the band, with 3.5 dB of amplitude imbalance at the
edges. Each path then held two sections of the same kind, so both the
phase slopes and the Q-12 loss slopes added instead of cancelling.

The high-pass T is placed on the low-pass arm output (hyb_q) and the
low-pass pi on the high-pass arm output (hyb_i). hyb_i then leads hyb_q by
90 degrees, and the two paths stay within 0.54 dB of each other over
4 to 8 GHz at every corner. The test of a swapped pair in
tests/test_hybrid.py keeps this case.
