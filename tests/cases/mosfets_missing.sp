mosfet count case: an include that does not exist
.include no_such_cells.spice
x1 a b vdd 0 nand
