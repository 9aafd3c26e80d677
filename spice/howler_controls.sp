* howler_controls: 1.2 V control inputs to complementary 2.5 V levels
.subckt howler_controls vddd vcc vss bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0

* kit buffers in the 1.2 V domain
xbuf_en en_low bias_en vddd vss sg13g2_buf_1
xbuf5 code5_low code5 vddd vss sg13g2_buf_1
xbuf4 code4_low code4 vddd vss sg13g2_buf_1
xbuf3 code3_low code3 vddd vss sg13g2_buf_1
xbuf2 code2_low code2 vddd vss sg13g2_buf_1
xbuf1 code1_low code1 vddd vss sg13g2_buf_1
xbuf0 code0_low code0 vddd vss sg13g2_buf_1

* level shifters to 2.5 V
xshift_en vddd vcc vss en_low en enb level_shift
xshift5 vddd vcc vss code5_low d5 db5 level_shift
xshift4 vddd vcc vss code4_low d4 db4 level_shift
xshift3 vddd vcc vss code3_low d3 db3 level_shift
xshift2 vddd vcc vss code2_low d2 db2 level_shift
xshift1 vddd vcc vss code1_low d1 db1 level_shift
xshift0 vddd vcc vss code0_low d0 db0 level_shift
.ends howler_controls
