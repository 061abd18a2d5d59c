* a bias stub whose .param line lacks idb
.param ibiasp=19n ibiasn=1n ireset=10p k_db=10 vin_ref=0.71
