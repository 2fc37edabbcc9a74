model: RF port and switch bank as the precharge network
* ------------------------------------------------------------------------------
* wake_network.sp  second circuit of the model's wake-up runs
* ------------------------------------------------------------------------------
* Loaded by wake.sp into the same ngspice process. The pad is driven with
* every baseband node held at VCM through its own sense source, at first
* with every gate at VDD as in the precharge step.

.include "@header@"
.include "@netlist@"

vdd      vdd       0         {vdd}
vgate    gate      0         {vdd}
vpad     pad       0         dc {vdd / 4} ac 1
vbb      bb        0         dc {vdd / 4} ac 0

xport    pad rf vdd 0                                     rx_rfport
xswitch  rf gate gate gate gate gate gate gate gate
+        s0 s1 s2 s3 s4 s5 s6 s7 0                        rx_switches

vs0      s0        bb        0
vs1      s1        bb        0
vs2      s2        bb        0
vs3      s3        bb        0
vs4      s4        bb        0
vs5      s5        bb        0
vs6      s6        bb        0
vs7      s7        bb        0

.end
