* fixture whose balun never reaches the port
.param mode=1 en=1 tramp=0
Xdut rfi_p rfi_n rfo_p rfo_n vddh_c vddl_c vss_c iref en_c hp_c tulip_top
Vvddh vddh_c 0 dc {vdd}
Lwop rfo_p bp 1n
Lwon rfo_n bn 1n
Rb bp bn 100
