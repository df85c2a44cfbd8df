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
nominal  none                                            868  +0.0192           -0.0194        7.028       0.0132
nominal  none                                            915  +0.6173           +0.5965        7.023       0.3445
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  +0.1794           +0.1296        7.028       0.0084
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.8493           +0.8052        7.020       0.5600
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  -0.0970           -0.1276        7.028       0.0077
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.5282           +0.5018        7.018       0.4947
=======  ==============================================  ===  ================  =============  ==========  =============

- plus_p, 868 MHz: failed: element sum moved +0.1602 dB, channel currents +0.1490 dB
- plus_p, 915 MHz: failed: element sum moved +0.2320 dB, channel currents +0.2086 dB
- plus_n, 868 MHz: passed: element sum moved -0.1162 dB, channel currents -0.1082 dB
- plus_n, 915 MHz: passed: element sum moved -0.0890 dB, channel currents -0.0947 dB

Results at ss_hot
-----------------

=======  ==============================================  ===  ================  =============  ==========  =============
Case     Planted fingers                                 MHz  Element sum (dB)  Channels (dB)  Pout (dBm)  Settling (dB)
=======  ==============================================  ===  ================  =============  ==========  =============
nominal  none                                            868  -0.0315           -0.0677        7.057       0.0008
nominal  none                                            915  +0.7298           +0.6291        7.113       0.0107
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  +0.1044           +0.0597        7.057       0.0015
plus_p   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.9414           +0.8275        7.109       0.0070
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  868  -0.1668           -0.1969        7.059       0.0006
plus_n   sg13_lv_nmos +6 of 304, sg13_hv_nmos +3 of 152  915  +0.5164           +0.4248        7.109       0.0062
=======  ==============================================  ===  ================  =============  ==========  =============

- plus_p, 868 MHz: passed: element sum moved +0.1358 dB, channel currents +0.1273 dB
- plus_p, 915 MHz: failed: element sum moved +0.2117 dB, channel currents +0.1984 dB
- plus_n, 868 MHz: passed: element sum moved -0.1353 dB, channel currents -0.1293 dB
- plus_n, 915 MHz: passed: element sum moved -0.2134 dB, channel currents -0.2042 dB

3 of 8 items failed.
