* tulip_top: tulip-drive PA driver
.include tulip_coil.sp
.include tulip_imatch.sp
.include tulip_predrv.sp
.include tulip_limit.sp
.include tulip_bias.sp
.include tulip_cbias.sp
.include tulip_core.sp
.include tulip_omatch.sp
.include ../build/tulip_ctrl.spice

.subckt tulip_top rfi_p rfi_n rfo_p rfo_n vddh vddl vss iref en hp
Xctrl en hp on on_n b_on b_on_n vddl vss tulip_ctrl
Xbias iref vb ipk xa xb vga vgb vcasa vcasb on on_n b_on b_on_n vddh vddl vss tulip_bias
Xcbias vddh vcasa vcasb on_n b_on_n vss tulip_cbias
Ximatch rfi_p rfi_n gp gn vb vss tulip_imatch
Xpredrv gp gn pdp pdn vb ipk on_n vddl vss tulip_predrv
Xlimit dp dn vcasa vcasb pdp pdn ipk vddh vddl vss tulip_limit
Xcore pdp pdn dp dn vcasa vcasb xa xb vga vgb on_n b_on_n vss tulip_core
Xomatch dp dn rfo_p rfo_n vddh vss tulip_omatch
.ends tulip_top
