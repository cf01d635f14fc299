* Supplies and reference of the power-up decks, rising together from zero in tramp.

* SUPPLIES
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* REFERENCE
* the host's reference rises with the supplies
vrefs vrefs 0 pwl(0 0 {tramp} 1.65)
rref vrefs vref 100
cref vref 0 100p
