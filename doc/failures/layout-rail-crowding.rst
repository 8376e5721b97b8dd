Ground via stack crowding the VCC rail
======================================

Each ground spine first met the bottom TopMetal2 bar through its own via
stack. The outer spine's stack put a TopMetal1 pad within 1.64 um of the
TopMetal1 VCC rail (TM1.b). The outer spine now reaches the bottom bar
through the channel's Metal4 strap to the inner spine, and keeps its
own stack at the top bar, where the rail has ended.
