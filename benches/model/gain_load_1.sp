* gain cell 2 loads gain cell 1
xload outp outn vbn lp ln vdd 0 gain_cell
