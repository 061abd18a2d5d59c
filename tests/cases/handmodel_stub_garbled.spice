* a bias stub whose idb is not a number
.param ibiasp=19n ibiasn=1n idb=1.4nx7 ireset=10p k_db=10 vin_ref=0.71
