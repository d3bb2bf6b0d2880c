* two-level netlist with a switch in the first stage only
.subckt stage in out sw vdd vss
xn   out  in   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp   out  in   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
xs   out  sw   in   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ switch
.ends stage
.subckt chain a b c sw vdd vss
x0   a    b    sw   vdd  vss  stage
x1   b    c    vdd  vdd  vss  stage
+    $ the second stage holds its switch off
.ends chain
