Series input resistor shorter than the kit allows
=================================================

The 4.4 ohm series resistor at the amplifier input was sized in the
schematic as an rppd of 40 um by 0.4 um. The kit's rppd PCell draws no
body shorter than 0.5 um: it printed a warning and drew 0.5 um, so the
drawn resistor would have been about 25 % higher than the schematic while
LVS, which does not compare resistor bodies, still matched.

The resistor is now 45 um by 0.5 um, which keeps the square count and the
contact resistance at about 4.4 ohm, and the schematic and the layout
carry the same size.
