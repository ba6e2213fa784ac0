* ============================================================================
* header.spice   corner header as a command bench receives it
* ============================================================================
* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param vddd=1.2
