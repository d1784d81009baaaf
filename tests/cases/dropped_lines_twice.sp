* two cells that carry the same inverter
.include dropped_lines_cell_a.spice
.include dropped_lines_cell_b.spice
X1 a b vdd 0 cell_a
X2 b c vdd 0 cell_b
.end
