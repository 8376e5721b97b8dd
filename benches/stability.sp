* stability: channel amplifier two-port, 10 MHz to 100 GHz
* ----------------------------------------------------------------------
* stability.sp  channel amplifier two-port for Edwards-Sinsky mu
* ----------------------------------------------------------------------

.include ../spice/chuq_amp.spice
.include ../spice/chuq_bias.spice

* ======================================================================
* Supplies and bias currents
* ======================================================================
VCC    vcc    0      {vdd}
VTEST  vtest  0      {vtest}
IREF   0      iref   100u
IGC    0      igc    100u

* ======================================================================
* Amplifier and its mirrors
* ======================================================================
XBIAS  iref   igc    vtest  vcc  0  bias1  bias2  vdet  chuq_bias
XAMP   in     out    vcc    0    bias1  bias2  chuq_amp

* ======================================================================
* Output coupling and detector network
* ======================================================================
* Port 2 is the IOUT pin behind the coupling cap of chuq_core. The
* detector network is stood in for by its two 4 kohm + 4 kohm legs to
* ground in parallel, each midpoint with a small gate.
XCOUT  out    pin    cap_cmim w=45u l=45u
XRD1   pin    dm1    0      rppd  w=0.5u  l=7.8u
XRD2   dm1    0      0      rppd  w=0.5u  l=7.8u
CGD1   dm1    0      2f
XRD3   pin    dm2    0      rppd  w=0.5u  l=7.8u
XRD4   dm2    0      0      rppd  w=0.5u  l=7.8u
CGD2   dm2    0      2f

* ======================================================================
* 50-ohm ports
* ======================================================================
VP1    src1   0      dc 0 ac 1
RP1    src1   in     50
VP2    src2   0      dc 0 ac 0
RP2    src2   pin    50

.control
save v(in) v(pin)

* maximum gain
ac dec 20 10e6 100e9
wrdata igc100_port1.dat v(in) v(pin)
alter VP1 acmag = 0
alter VP2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc100_port2.dat v(in) v(pin)

* minimum gain
alter IGC dc = 10u
alter VP1 acmag = 1
alter VP2 acmag = 0
ac dec 20 10e6 100e9
wrdata igc10_port1.dat v(in) v(pin)
alter VP1 acmag = 0
alter VP2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc10_port2.dat v(in) v(pin)
rusage totalcputime
.endc

.end
