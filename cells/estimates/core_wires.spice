* CORE WIRE LOADS, ESTIMATED AT 0.2 fF/um
* Added inside the core subcircuit by thrensa/corners.py while the core has no layout. The
* extracted core replaces them once it is drawn.
Csmp smp vss 8f       $ 40 um from the last stage along the NMOS gate
Csmpb smpb vss 8f     $ 40 um from the last stage along the base PMOS gate
Cg0 g0 vss 3f         $ 15 um to the one-unit finger
Cg1 g1 vss 3.5f       $ 17.5 um to the two-unit finger
Cg2 g2 vss 4.5f       $ 22.5 um to the four-unit finger
Cg3 g3 vss 6.5f       $ 32.5 um along the eight-unit finger
Chold hold vss 12f    $ 60 um from the switch over the MIM plate to the core edge
