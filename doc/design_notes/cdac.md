# cdac design notes

Each side has 1025 unit capacitors of 1.15 x 1.15 um, sampled on their bottom plates through bootstrapped NMOS switches in the isolated well while a transmission gate holds the top plate at vcm. The schematic is typed out by cells/cdac_sch.py. After sampling, the drivers are enabled only once the bootstrap has released the gates and emptied the well, so that no bottom plate is pulled below a well still at vin.

## Tracking too slow at ss_cold

With a 12 um NMOS in the top-plate switch the top plates settled with a time constant near 11 ns at ss_cold, where the switch has only 0.58 V of gate drive at vcm and the PMOS barely conducts. cdac_tracking at ss_cold gave track_error_lsb = 2.26. With a 24 um NMOS it gave 0.128, and leak_lsb at ff_hot stayed at 0.050. Once the benches took vcm from the bias cell and the comparator's own 20/1 um input device as load, ss_cold gave 0.200 again, and we doubled Minput in the bootstrap to 0.6 um so the well and the switches settle earlier in tracking (0.129 in a scratch run).

## Drivers enabled before the well was low

When the discharge of the well was moved behind a dlygate4sd3, the well reached 0.3 V after the drivers were enabled, and cdac_tracking at tt gave order_margin_ns = -0.052. With a dlygate4sd2 in the bootstrap instead, order_margin_ns is 0.119 at tt and 0.074 at ss_cold, with sequence_ns 0.80 and 1.16.
