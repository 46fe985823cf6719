Extraction order of the drawn int1
==================================

Two CI runs of the same commit stopped their tone run at tt after 23.0 us and after 3.3 us. The GDS and Magic's extraction of int1 were not the same from run to run: Magic listed the devices and couplings in another order, and with drain and source or the two capacitor plates the other way round. ngspice numbers the nodes in the order in which they first appear, and the whole-loop runs are sensitive to that order (Whole-loop time step).

``layout/extract_int1.tcl`` now writes the extraction in a fixed order. It puts each coupling's nodes and each transistor's drain and source (with their areas and perimeters) in name order and sorts the elements, so two builds from one commit give the same netlist byte for byte. A rerun of the tone deck of one CI run then stopped at the same 20.58 us as in that run.
