* The cells of bench BENCH
* tia_core, extracted by the project
* beta_bias
.subckt tia_core a b
.ends
