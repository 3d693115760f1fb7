Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix that is now in the circuit.
Figures name the run that made them and whether they come from the schematic, the model or an extracted layout.

Bench fixture
-------------

**dC step through a behavioural derivative gave the wrong charge.**
A first bench sensor stepped dC with a B-source current ``ddt(C(t) * v)``.
A pulse of 0.9 V on 2.63 pF plus 175 fF moved 0.194 pC more than on 2.63 pF alone, against the 0.1575 pC expected, because ngspice differentiates the expression numerically (hand run of a two-element deck, tt).
The fixture now builds each half of the imbalance as a charge source ``q = C(t) * v`` on a node, differentiated by a linear 1 pF capacitor whose current is mirrored across the plate.
The same pulse then moved 0.1595 pC, within the error of the ``integ`` measure on a 1 ns grid.
