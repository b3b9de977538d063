* stand-in cells for the three-state check
*------------------------------------------------------------------------------
* standin.spi              ideal parts in place of a three-state pad
*------------------------------------------------------------------------------
* The ports are those of sg13g2_IOPadTriOut16mA. standin_down and standin_up
* hold the pad through 300 kOhm to iovss and to iovdd, so the check's pull
* of 100 kOhm gives V / 400 kOhm in closed form. standin_floating leaves an
* inner node without a DC path, so its operating point needs the transient
* fallback.
* Each carries one antenna diode with both ends on iovss, so the darea and
* dperim cards are loaded and the deck can print their tt; it carries no
* current.

*---- pad to iovss -------------------------------------------------------------
.subckt standin_down vss vdd iovss iovdd c2p c2p_en pad
rdown    pad    iovss  300k
xantenna iovss  iovss  dantenna
.ends

*---- pad to iovdd -------------------------------------------------------------
.subckt standin_up vss vdd iovss iovdd c2p c2p_en pad
rup      pad    iovdd  300k
xantenna iovss  iovss  dantenna
.ends

*---- inner node without a DC path ---------------------------------------------
.subckt standin_floating vss vdd iovss iovdd c2p c2p_en pad
cpad     pad    inner  1p
rinner   inner  float  1k
xantenna iovss  iovss  dantenna
.ends

*---- no enable ----------------------------------------------------------------
.subckt standin_without_enable vss vdd iovss iovdd c2p pad
rdown    pad    iovss  300k
xantenna iovss  iovss  dantenna
.ends
