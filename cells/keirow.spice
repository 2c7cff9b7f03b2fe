.subckt keirow VDD VSS VGND CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ TE WWC0 WWC1 WWC2 SAEC0 SAEC1 SAEC2

* CONTROL
XCONTROL CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ SE PCHB RWLEN RAL0 RAL1 RAL2 RAL3 WWLEN WAQ0 WAQ1 WAQ2 WAQ3 WEN WIN
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDD VSS control

* DECODERS
XDECODER RAL0 RAL1 RAL2 RAL3 RWLEN WAQ0 WAQ1 WAQ2 WAQ3 WWLEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS decoder

* ARRAY
XARRAY RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RWLR RBLR VDD VSS VGND array

* REPLICA
* The replica row and the replica column with its bitline are drawn with the array
XREPLICA RWLEN PCHB SAEC0 SAEC1 SAEC2 SE LCLK RWLR RBLR VDD VSS replica

* READOUT
* The output latches are clocked by LCLK, which follows sense enable
XREAD0 RBL0 RBLB0 PCHB SE LCLK DOUT0 VDD VSS readout
XREAD1 RBL1 RBLB1 PCHB SE LCLK DOUT1 VDD VSS readout
XREAD2 RBL2 RBLB2 PCHB SE LCLK DOUT2 VDD VSS readout
XREAD3 RBL3 RBLB3 PCHB SE LCLK DOUT3 VDD VSS readout
XREAD4 RBL4 RBLB4 PCHB SE LCLK DOUT4 VDD VSS readout
XREAD5 RBL5 RBLB5 PCHB SE LCLK DOUT5 VDD VSS readout
XREAD6 RBL6 RBLB6 PCHB SE LCLK DOUT6 VDD VSS readout
XREAD7 RBL7 RBLB7 PCHB SE LCLK DOUT7 VDD VSS readout
XREAD8 RBL8 RBLB8 PCHB SE LCLK DOUT8 VDD VSS readout
XREAD9 RBL9 RBLB9 PCHB SE LCLK DOUT9 VDD VSS readout
XREAD10 RBL10 RBLB10 PCHB SE LCLK DOUT10 VDD VSS readout
XREAD11 RBL11 RBLB11 PCHB SE LCLK DOUT11 VDD VSS readout
XREAD12 RBL12 RBLB12 PCHB SE LCLK DOUT12 VDD VSS readout
XREAD13 RBL13 RBLB13 PCHB SE LCLK DOUT13 VDD VSS readout
XREAD14 RBL14 RBLB14 PCHB SE LCLK DOUT14 VDD VSS readout
XREAD15 RBL15 RBLB15 PCHB SE LCLK DOUT15 VDD VSS readout

* WRITE
XTAPS TE WWC0 WWC1 WWC2 WLEV VDD VSS tap_string
XWRITE0 DQ0 WEN WIN TE WLEV WBL0 WBLB0 VDD VSS write_driver
XWRITE1 DQ1 WEN WIN TE WLEV WBL1 WBLB1 VDD VSS write_driver
XWRITE2 DQ2 WEN WIN TE WLEV WBL2 WBLB2 VDD VSS write_driver
XWRITE3 DQ3 WEN WIN TE WLEV WBL3 WBLB3 VDD VSS write_driver
XWRITE4 DQ4 WEN WIN TE WLEV WBL4 WBLB4 VDD VSS write_driver
XWRITE5 DQ5 WEN WIN TE WLEV WBL5 WBLB5 VDD VSS write_driver
XWRITE6 DQ6 WEN WIN TE WLEV WBL6 WBLB6 VDD VSS write_driver
XWRITE7 DQ7 WEN WIN TE WLEV WBL7 WBLB7 VDD VSS write_driver
XWRITE8 DQ8 WEN WIN TE WLEV WBL8 WBLB8 VDD VSS write_driver
XWRITE9 DQ9 WEN WIN TE WLEV WBL9 WBLB9 VDD VSS write_driver
XWRITE10 DQ10 WEN WIN TE WLEV WBL10 WBLB10 VDD VSS write_driver
XWRITE11 DQ11 WEN WIN TE WLEV WBL11 WBLB11 VDD VSS write_driver
XWRITE12 DQ12 WEN WIN TE WLEV WBL12 WBLB12 VDD VSS write_driver
XWRITE13 DQ13 WEN WIN TE WLEV WBL13 WBLB13 VDD VSS write_driver
XWRITE14 DQ14 WEN WIN TE WLEV WBL14 WBLB14 VDD VSS write_driver
XWRITE15 DQ15 WEN WIN TE WLEV WBL15 WBLB15 VDD VSS write_driver

.ends keirow
