* settled copy of a loop deck, as nodesets.py writes it
.nodeset v(xota.cortail)=0.15
vsup vdd 0 1.8
.end
