* The cells of bench power
* array, extracted by the project
* array, extracted by Magic
.subckt array vhp vhn nbias vdda vss
.ends array
* preamp2
.subckt preamp2 inp inn outp outn nbias vdda vss
.ends preamp2
