* run at ss_cold
.option seed=10002
