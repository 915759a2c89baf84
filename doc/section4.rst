Section 4 and its bias
======================

Section 4 is the highest-Q section (f0 = 1260.7 kHz, Q = 1.2257) of the eighth-order Bessel pulse shaper. Each half is a unity-gain Sallen-Key low-pass with two triode MOS-resistor strings (Ra and Rb), C1 = 6 C2 from the MIM array, and a folded-cascode buffer with a source-follower output. The two halves are driven differentially. The constant-gm bias is a separate cell with its own supply. The section is drawn (``layout/section4.tcl``), and its testbenches (tune, thd, thd576, noise, op and psrr) meet every binding row after extraction with ideal bias sources. The bias is not drawn yet, so ``signoff/pending`` keeps the section from being signed off until the bias cell feeds it.

Bias connection
---------------

The section draws its bias from the bias cell through the IBIAS_* pins. The following rules hold for the section and its testbenches.

* An IBIAS_* pin sinks or sources a fixed nominal current only into a diode-connected mirror input inside the section. Every buffer branch, the input-pair tails included, is mirrored from that input and draws its current from the section's own VDD. The supply-current row therefore sees the whole current of both buffers.
* The current that the IBIAS_* pins carry is reported by the op testbench beside idd_ua, so that a branch fed straight from the bias shows up.
* While the bias cell is not drawn, the section testbenches may feed IBIAS_* from ideal current sources. A row that passes that way is not signed off, because the locked pending row ``unbuilt:feed:section_bias`` stays open. From the release that draws the bias (release step 6) every section testbench (tune, thd, thd576, noise, op, psrr) feeds IBIAS_* from the extracted bias cell on its own supply, at the same corner as the section, the feed row is dropped, and a row that then fails goes on the pending list with its figure.

The constant-gm current rises 1.30 to 1.45 times from typ_cold to fast_hot, so an ideal source hides up to 45 % of the section's current at the fast and hot corner.

The section's rows are met with 1 uA per IBIAS_* pin below 50 degC and 1.30 to 1.45 uA from 50 degC, and Q needs that rise. With 1 uA held on each pin at 85 degC and a like section's input network as the load of each output, the Q row fails at slow_hot.
