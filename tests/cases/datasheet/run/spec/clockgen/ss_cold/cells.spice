* The cells of bench clockgen
* clockgen
.subckt clockgen pd nclockgen reset vdda vss
.ends clockgen
