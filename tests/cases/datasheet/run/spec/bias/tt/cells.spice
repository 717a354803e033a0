* The cells of bench bias
* bias
.subckt bias pd nbias reset vdda vss
.ends bias
