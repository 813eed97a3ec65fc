# gm/ID tables

The tables in char/tables come from char/gmid.sp, run by cuyra/gmid.py (`make gmid`). Each file holds one device at one length and corner, for example `nfet_01v8_l0.5_ss_hot.csv`. Every device is a single 2 um finger with its junction areas set, swept in gate voltage at |VDS| = 0.6 V with the bulk on the source. The corners are tt (27 C), ss_hot and ff_hot (both 85 C).

| Column | Unit | Meaning |
|---|---|---|
| vgs_v | V | VGS (VSG for the pfet) |
| gm_id_per_v | 1/V | gm/ID |
| id_w_ua_per_um | uA/um | drain current per micron of width |
| gm_gds | | intrinsic gain |
| ft_ghz | GHz | gm/(2 pi cgg) |
| cgg_w_ff_per_um | fF/um | gate capacitance per micron of width |

We size a device by choosing its gm/ID for the job (7 to 10 for a switching pair, around 5 for a mirror), reading ID/W in that row and dividing the drain current by it. The same row gives cgg/W, which is the load the device puts on the stage in front. For example the buffer pair carries 0.9 mA per side at balance, and at 45 uA/um the tt table gives gm/ID of 7, so W = 20 um and cgg is about 16 fF.

Note that the tables are at VBS = 0. A device whose source sits well above VSS, such as the buffer pair at about 1 V, needs more VGS than the table shows for the same current. Check such devices in simulation. Toward the top of the sweep the device leaves saturation at this VDS, which is why gm/gds falls there.
