* tulip_imatch: input L-sections
.subckt tulip_imatch rfi_p rfi_n gp gn vb vss

* series MIMs, also the DC block (79 ohm at 915 MHz)
XCsp rfi_p gp cap_cmim w=38u l=38u
XCsn rfi_n gn cap_cmim w=38u l=38u

* shunt coils tune out the pre-driver's input capacitance
XLp gp vb vss tulip_coil l=14.6n
XLn gn vb vss tulip_coil l=14.6n

* terminations, wide for matching
XRp gp vb vss rppd w=4u l=3u
XRn gn vb vss rppd w=4u l=3u

* coil return, a virtual ground for the differential signal
* For common mode, 3 pF here resonates with the two coils in parallel at
* f0, so the input ties to the chip's ground rather than to the source's.
* The bond wires' ground bounce then stays off the gates, where a larger
* decoupling MIM let it in as a 1.5 percent amplitude imbalance.
XCb vb vss cap_cmim w=45u l=45u
.ends tulip_imatch
