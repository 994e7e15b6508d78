* run at ff_cold
.option seed=10002
