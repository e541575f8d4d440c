* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp -40
.param vdd=0.665
.param res_scale=1.15
.param cap_scale=1.15
