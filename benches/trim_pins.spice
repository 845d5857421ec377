* Trim pins at fixed codes

* Two kit buffers on vddd drive a high and a low net, and each pin is tied to one of them through
* 1 ohm by its bit, with 1 Tohm to the other. The pins are static in every bench that uses this,
* and two buffers add far fewer nodes to the operating point than eleven.
.func trim_bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}
.subckt trim_pins slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 vddd vss params: slope=32 level=16
Vhigh high_source vss {vdd}
Vlow low_source vss 0
Xhigh high_source high vddd vss pin_driver
Xlow low_source low vddd vss pin_driver
Rslope5_high slope_trim5 high {1 + 1e12*(1 - trim_bit(slope, 5))}
Rslope5_low slope_trim5 low {1 + 1e12*trim_bit(slope, 5)}
Rslope4_high slope_trim4 high {1 + 1e12*(1 - trim_bit(slope, 4))}
Rslope4_low slope_trim4 low {1 + 1e12*trim_bit(slope, 4)}
Rslope3_high slope_trim3 high {1 + 1e12*(1 - trim_bit(slope, 3))}
Rslope3_low slope_trim3 low {1 + 1e12*trim_bit(slope, 3)}
Rslope2_high slope_trim2 high {1 + 1e12*(1 - trim_bit(slope, 2))}
Rslope2_low slope_trim2 low {1 + 1e12*trim_bit(slope, 2)}
Rslope1_high slope_trim1 high {1 + 1e12*(1 - trim_bit(slope, 1))}
Rslope1_low slope_trim1 low {1 + 1e12*trim_bit(slope, 1)}
Rslope0_high slope_trim0 high {1 + 1e12*(1 - trim_bit(slope, 0))}
Rslope0_low slope_trim0 low {1 + 1e12*trim_bit(slope, 0)}
Rlevel4_high level_trim4 high {1 + 1e12*(1 - trim_bit(level, 4))}
Rlevel4_low level_trim4 low {1 + 1e12*trim_bit(level, 4)}
Rlevel3_high level_trim3 high {1 + 1e12*(1 - trim_bit(level, 3))}
Rlevel3_low level_trim3 low {1 + 1e12*trim_bit(level, 3)}
Rlevel2_high level_trim2 high {1 + 1e12*(1 - trim_bit(level, 2))}
Rlevel2_low level_trim2 low {1 + 1e12*trim_bit(level, 2)}
Rlevel1_high level_trim1 high {1 + 1e12*(1 - trim_bit(level, 1))}
Rlevel1_low level_trim1 low {1 + 1e12*trim_bit(level, 1)}
Rlevel0_high level_trim0 high {1 + 1e12*(1 - trim_bit(level, 0))}
Rlevel0_low level_trim0 low {1 + 1e12*trim_bit(level, 0)}
* pin wiring
Cslope5 slope_trim5 vss 5f
Cslope4 slope_trim4 vss 5f
Cslope3 slope_trim3 vss 5f
Cslope2 slope_trim2 vss 5f
Cslope1 slope_trim1 vss 5f
Cslope0 slope_trim0 vss 5f
Clevel4 level_trim4 vss 5f
Clevel3 level_trim3 vss 5f
Clevel2 level_trim2 vss 5f
Clevel1 level_trim1 vss 5f
Clevel0 level_trim0 vss 5f
.ends trim_pins
