* tulip_omatch: drain tanks and common-mode traps
.subckt tulip_omatch dp dn rfo_p rfo_n vddh vss

* drain coils, tuned to 892 MHz with the trap MIMs and the extracted drain capacitance
XLdp vddh dp vss tulip_coil l=1.9n
XLdn vddh dn vss tulip_coil l=1.9n

* DC blocks, 4 pF (43 ohm at 915 MHz), which also step up the load at the drain
XCop dp rfo_p cap_cmim w=52u l=52u
XCon dn rfo_n cap_cmim w=52u l=52u

* common-mode trap at 892 MHz
XC0p dp cm0 cap_cmim w=45u l=45u
XC0n dn cm0 cap_cmim w=45u l=45u
XL0 cm0 vss vss tulip_coil l=5.3n

* second-harmonic trap at 1.78 GHz
* A small coil and large MIMs keep the trap's reactance flat across 1.73 to
* 1.85 GHz, so both band edges see under 0.5 ohm.
XC2p dp cm2 cap_cmim w=81.6u l=81.6u
XC2n dn cm2 cap_cmim w=81.6u l=81.6u
XL2 cm2 vss vss tulip_coil l=0.4n

* damping above the trap, where the drains otherwise see a negative
* common-mode resistance near 3 GHz
XRd2 cm2 vss vss rppd w=4u l=1.58u

* vddh decoupling, one half damped against the bond wires
XCd1 vddh vss cap_cmim w=180u l=180u
XCd2 vddh dmp cap_cmim w=180u l=180u
XRd dmp vss vss rppd w=40u l=0.6u
.ends tulip_omatch
