6 GHz ripple at DET
===================

With a 600 fF output filter the detector source still carried about
2.5 mV of 6 GHz, and DET moved by 97 uV peak to peak over the last fifth
of the RF-on readings, just inside the 0.1 mV settling limit. The filter
cap was raised to 2 pF, which brings the movement to 30 uV at the
typical corner and adds about 15 % to the DET time constant.
