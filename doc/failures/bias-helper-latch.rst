Helper conducting with the amplifiers off
=========================================

The first helper was an npn follower. With IREF and IGC at zero its base
(the open pin) floats, and at fast_cold (VCE up to 1.6 V) avalanche in the
collector junction supplies its own base current, so it latched on and
drew 14 uA from VCC into its bleed resistor. An nmos follower with the same
bleed resistor drew 54 uA at tt for a similar reason: the open gate drifted
up until the reference sank its leakage, about 0.45 V on the mirror node.

The helpers are now nmos source followers and their sinks are npn outputs
of the IREF mirror instead of resistors, so the sink vanishes with IREF.
The off-state rail current is below 0.1 uA at every corner, and the stage
currents stay below 0.1 uA.
