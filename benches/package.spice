* The stated package between the board and the macro (bench model, not part of the IP)
*
* Architecture, Supply network: each supply pad is 1 nH in series with
* 0.1 ohm, with 3 pads for vhv, 3 for vss and 1 for vdd a channel. The board's
* decoupling is ideal beyond the pads, so the board side of each net is the
* deck's ideal source (vss: the board's ground, node 0), and the transducer
* returns to the board's ground, not to the macro's vss.
*
* A net's pads are identical and in parallel, so they are one branch of
* 1 nH / pads and 0.1 ohm / pads; coupling between bonds is not modelled,
* because the plan states none.

* one supply net through its pads
.subckt dashu_pads board inside pads=1
rpad board bond {0.1 / pads}
lpad bond inside {1n / pads}
.ends dashu_pads

* the three supply nets of one channel, board side first
.subckt dashu_package board_vhv board_vdd board_vss vhv vdd vss pads_vhv=3 pads_vss=3 pads_vdd=1
xvhv board_vhv vhv dashu_pads pads={pads_vhv}
xvdd board_vdd vdd dashu_pads pads={pads_vdd}
xvss board_vss vss dashu_pads pads={pads_vss}
.ends dashu_package
