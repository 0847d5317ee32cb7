* tdc_core: slow and fast tdc_ring with the edge detector between them
.subckt tdc_core start_slow start_fast es14 es13 es12 es11 es10 es9 es8 es7 es6 es5 es4 es3 es2 es1 es0
+ ef14 ef13 ef12 ef11 ef10 ef9 ef8 ef7 ef6 ef5 ef4 ef3 ef2 ef1 ef0 arm slow fast detect edge vdd vss

XSLOW start_slow es14 es13 es12 es11 es10 es9 es8 es7 es6 es5 es4 es3 es2 es1 es0 slow vdd vss tdc_ring
XFAST start_fast ef14 ef13 ef12 ef11 ef10 ef9 ef8 ef7 ef6 ef5 ef4 ef3 ef2 ef1 ef0 fast vdd vss tdc_ring
XDET slow fast arm detect edge vdd vss tdc_edge_det
.ends tdc_core
