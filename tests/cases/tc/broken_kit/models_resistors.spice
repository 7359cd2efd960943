* a resistor card whose body carries a fixed tc1, so the sheet-resistance term is missing
.model resbody r tc1 = -2.5e-3 tc2 = 2e-6 tnom = 25
