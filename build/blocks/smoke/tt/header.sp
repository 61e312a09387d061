.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param vt_sigma_2fin=0.015
.param ref_pn_dbc=-150
.param jitter_f1=1000000.0
.param jitter_f2=100000000.0
.param fref=250000000.0
