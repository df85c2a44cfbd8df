* tulip_omatch: coupled drain coil pair, second-harmonic trap and snubber
* The drains' differential load is the balun port through the DC blocks. One
* centre-tapped coupled pair, fed with vddh at its tap, tunes the drains and
* holds them in antiphase: with k = 0.8 a differential current sees
* l*(1+k) = 5.4 nH a side and a common-mode one l*(1-k) = 0.6 nH, about
* 3 ohm at f0. The pair's common-mode resonance with the drain capacitance
* lies near f0*sqrt((1+k)/(1-k)) = 3*f0, away from 2*f0. Passive efficiency
* at 915 MHz, power into the balun port over power into the drains, is 0.70
* to 0.72 (sparam, net_eff).
.subckt tulip_omatch dp dn rfo_p rfo_n vddh vss

* drain coil pair, 3 nH a half, tuned with the drains, the trap MIMs and the
* snubber to 892 MHz
XLd dp dn vddh vss tulip_cpair l=3n k=0.8

* DC blocks, 4 pF (43 ohm at 915 MHz), which also step up the load at the drain
XCop dp rfo_p cap_cmim w=52u l=52u
XCon dn rfo_n cap_cmim w=52u l=52u

* second-harmonic trap at 1.78 GHz, 3 pF a drain into 1.33 nH
* The drains' second harmonic is common mode, which sees the two MIMs in
* parallel. The differential signal sees each MIM to a virtual ground, where
* it adds to the capacitance that the pair tunes, so the MIMs are kept small.
XC2p dp cm2 cap_cmim w=45u l=45u
XC2n dn cm2 cap_cmim w=45u l=45u
XL2 cm2 vss vss tulip_coil l=1.33n

* damping above the trap, where the drains otherwise see a negative
* common-mode resistance near 3 GHz
XRd2 cm2 vss vss rppd w=4u l=1.58u

* differential snubber, 0.16 pF and about 100 ohm across the drains
* The cascodes show a negative differential resistance from 0.6 to 10 GHz
* (-6.6 ohm in series with -65 ohm of reactance at 5 GHz, ff_cold), which
* grounding the cascodes' sources removes and grounding their gates does
* not. Undamped, K fell to -15 near 5 GHz at the fast corners. Across the
* drains the snubber is about 500 ohm in parallel at 5 GHz and 12 kohm at f0.
* Its inner nodes return to the trap node through 20 kohm, so that they have
* a DC path; without one the operating point failed at ff_hot.
XCsp dp s1 cap_cmim w=14u l=14u
XRsn s1 s2 vss rppd w=2u l=0.8u
XCsn dn s2 cap_cmim w=14u l=14u
XRs1 s1 cm2 vss rppd w=0.5u l=40u
XRs2 s2 cm2 vss rppd w=0.5u l=40u

* vddh decoupling, one half damped against the bond wires
XCd1 vddh vss cap_cmim w=180u l=180u
XCd2 vddh dmp cap_cmim w=180u l=180u
XRd dmp vss vss rppd w=40u l=0.6u
.ends tulip_omatch
