* chop_in, extracted by the project
* chop_in
.subckt chop_in inp inn ga1 ga2 p1 p2 vss
.ends chop_in
* bias
.subckt bias vdd vss ibias
.ends bias
