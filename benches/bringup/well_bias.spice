* Well bias bench model

.subckt well_bias nbias vnw vdd vss

* well at the supply, as at the typical corner
rwell vdd vnw 45k
cwell vnw vdd 2.4p
.ends well_bias
