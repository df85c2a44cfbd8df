Imbalance reading check
=======================

The mismatch bench reads each half's output current as the sum of the currents of every
output-network element on its drain. That sum is the core's port current, and its elements
keep their names when the core is extracted. This check compares it with the sum of the
cascodes' channel currents, which only the schematic names.

The check copies the core into build/imbalance, plants 2% more fingers in the output
devices of one half, then of the other, and runs the mismatch bench on each copy with
nominal models. A planted offset passes when both readings move the same way from the
nominal copy, by amounts within 0.01 dB of each other. You run it with
``make imbalance-check``, outside CI, and it rewrites this page, failures included.

Imbalance is half p over half n. Settling is the largest amplitude change between the two
blocks of 8 cycles before the window, and a reading whose settling is large is not a
reading of the halves alone.

Results at tt
-------------

=======  ==============================================  ===  ================  =============  ==========  =============
Case     Planted fingers                                 MHz  Element sum (dB)  Channels (dB)  Pout (dBm)  Settling (dB)
=======  ==============================================  ===  ================  =============  ==========  =============
nominal  none                                            868  -0.1237           -0.1227        7.007       0.0000
nominal  none                                            915  -0.0751           -0.0814        7.036       0.0000
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  +0.0414           +0.0336        7.007       0.0001
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.0896           +0.0723        7.035       0.0005
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  -0.2916           -0.2816        7.007       0.0000
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  -0.2427           -0.2379        7.034       0.0000
=======  ==============================================  ===  ================  =============  ==========  =============

- plus_p, 868 MHz: passed: element sum moved +0.1650 dB, channel currents +0.1563 dB
- plus_p, 915 MHz: failed: element sum moved +0.1647 dB, channel currents +0.1537 dB
- plus_n, 868 MHz: passed: element sum moved -0.1679 dB, channel currents -0.1589 dB
- plus_n, 915 MHz: failed: element sum moved -0.1677 dB, channel currents -0.1564 dB

Results at ss_hot
-----------------

=======  ==============================================  ===  ================  =============  ==========  =============
Case     Planted fingers                                 MHz  Element sum (dB)  Channels (dB)  Pout (dBm)  Settling (dB)
=======  ==============================================  ===  ================  =============  ==========  =============
nominal  none                                            868  -0.0958           -0.0869        7.009       0.0013
nominal  none                                            915  -0.0926           -0.0863        6.982       0.0002
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  +0.0857           +0.0860        7.010       0.0004
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.0782           +0.0759        7.013       0.0009
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  -0.2778           -0.2599        7.008       0.0004
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  -0.2636           -0.2486        6.971       0.0008
=======  ==============================================  ===  ================  =============  ==========  =============

- plus_p, 868 MHz: passed: element sum moved +0.1814 dB, channel currents +0.1729 dB
- plus_p, 915 MHz: passed: element sum moved +0.1708 dB, channel currents +0.1622 dB
- plus_n, 868 MHz: passed: element sum moved -0.1820 dB, channel currents -0.1730 dB
- plus_n, 915 MHz: passed: element sum moved -0.1710 dB, channel currents -0.1623 dB

2 of 8 items failed.
