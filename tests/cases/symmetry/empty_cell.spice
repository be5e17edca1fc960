* Symmetry case: a cell with no element
.subckt gm_cell inp inn outp outn vcm ibias vdd vss
.ends gm_cell
