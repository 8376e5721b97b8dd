TopMetal1 sliver where a tab overhangs its top plate
====================================================

The tab that joins the stage-2 feedback resistor to the top plate of its
1 pF cap first straddled the plate's edge, and the part of the tab beside
the plate formed a TopMetal1 notch 0.82 um high, under the 1.64 um width
of TM1.a. Every top-plate tab now lies wholly within its plate's width
and overlaps the plate by at least 1 um.
