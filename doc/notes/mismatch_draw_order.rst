Mismatch draw order
===================

The production trim bench reports the code that the loop-filter servo trim bench chooses for the same sample, so that the two trims can be compared part by part. Run as it stands on the sample's header and netlist, the servo bench did not see the whole loop's int1. With the header of tt sample 1, ``listing e`` of the servo deck and of the whole-loop deck gave different geometry and threshold shifts on 94 of int1's 1204 elements (device X9, for example, has w = 9.99806 µm in the servo deck and 10.00125 µm in the whole loop).

The cause is that the kit's mismatch models draw ``agauss`` values while ngspice expands the instances, in deck order, from the one seed of the header. Celda_core expands celda_bias ahead of int1, so int1's devices take later numbers in the whole loop than in the servo deck, where int1 is the only instance. The same holds between any two testbenches with different instances ahead of a block, so sample N of the mismatch testbench and sample N of the trim testbench are not the same int1.

The fix is in the production trim bench, which hands the servo bench a netlist with an idle celda_bias instance (enable low) placed ahead of the servo bench's int1. With it, every one of int1's 1204 elements has the parameters of the whole loop's int1 (checked with ``listing e`` on 2026-12-23, tt sample 1, the netlists of commit c2b42b2). The servo bench itself is unchanged, so the rows on it keep their figures.
