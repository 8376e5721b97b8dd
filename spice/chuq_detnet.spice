* ----------------------------------------------------------------------
* chuq_detnet.spice  matched I, Q and sum detector feed network
* ----------------------------------------------------------------------
* Every node has one branch from each of two sources (IOUT, QOUT or AC
* ground), each an rppd resistor behind a cmim coupling cap, and one
* rppd feed from vbias. All six branches and all three feeds are drawn
* alike, so the nodes carry I/2, Q/2 and (I+Q)/2 with one attenuation.
* The feed is kept at 25 k so the gate DC recovers within a few ns from
* the kick that a detector takes when it is switched onto the 10 pF DET
* load. At 100 k the first reading after SEL 00 stayed 20 uV high.
* The coupling caps sit on the source side to keep the detector nodes
* light, since the node cap against R/2 sets the 6 GHz attenuation. The
* branches are 1.5 k at 3 um, a third of the first cut, so that the
* larger detector gates keep the same node bandwidth and the resistors
* match better.

.subckt chuq_detnet iout qout det_i det_q det_s vbias vss

* I node
XCI1  iout  ci1  cap_cmim w=14u l=14u        ; 300 fF, 6 % of R at 6 GHz
XRI1  ci1  det_i  vss rppd w=3u l=17u         ; 1.5 k
XCI2  vss  ci2  cap_cmim w=14u l=14u
XRI2  ci2  det_i  vss rppd w=3u l=17u
XRBI  vbias  det_i  vss rppd w=0.5u l=48u     ; 25 k

* Q node
XCQ1  qout  cq1  cap_cmim w=14u l=14u
XRQ1  cq1  det_q  vss rppd w=3u l=17u
XCQ2  vss  cq2  cap_cmim w=14u l=14u
XRQ2  cq2  det_q  vss rppd w=3u l=17u
XRBQ  vbias  det_q  vss rppd w=0.5u l=48u

* sum node
XCS1  iout  cs1  cap_cmim w=14u l=14u
XRS1  cs1  det_s  vss rppd w=3u l=17u
XCS2  qout  cs2  cap_cmim w=14u l=14u
XRS2  cs2  det_s  vss rppd w=3u l=17u
XRBS  vbias  det_s  vss rppd w=0.5u l=48u

.ends chuq_detnet
