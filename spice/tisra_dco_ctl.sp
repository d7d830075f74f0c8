* ============================================================================
* tisra_dco_ctl.sp : direction latch, halt gating and DCO clock
* ============================================================================
.subckt tisra_dco_ctl UP_TRIP DOWN_TRIP DCO_EN DIR DRIVE_EN DCO_CLK VDDA VSS

* trip buffers
* The comparator outputs rise over about 10 ns. Fed straight into the latch,
* that slow edge let the latch regenerate while its input still moved, and
* ngspice stopped with a time step too small at a 4 ns maximum step.
XBU  UP_BUF   UP_TRIP   VDDA VSS sg13g2_buf_1
XBD  DOWN_BUF DOWN_TRIP VDDA VSS sg13g2_buf_1

* direction latch, set at VREFN, reset at VREFP
XQ   DIR   UP_BUF   DIR_N VDDA VSS sg13g2_nor2_1
XQN  DIR_N DOWN_BUF DIR   VDDA VSS sg13g2_nor2_1

* halt at the start of a rising half while DCO_EN is low
XENB DCO_EN_N DCO_EN           VDDA VSS sg13g2_inv_1
XDRV DRIVE_EN DIR     DCO_EN_N VDDA VSS sg13g2_nand2_1

* clock to the logic
XCLK DCO_CLK DIR VDDA VSS sg13g2_buf_1

* wire loads, latch to bridge and clock line to the logic
XW1 DIR      VSS cparasitic c=3f
XW2 DRIVE_EN VSS cparasitic c=3f
XW3 DCO_CLK  VSS cparasitic c=10f
.ends tisra_dco_ctl
