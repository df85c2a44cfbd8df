* tt, as signoff writes it; the tests fill in the kit's folder
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 num_threads=1
.temp 27
.param vdd=3.3
.param vddl=1.2
