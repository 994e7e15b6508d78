* run at tt
.option seed=10002
