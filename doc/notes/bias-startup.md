# rx_bias start-up and settling

## 1. Design

The bias cell is a beta-multiplier reference with an NMOS diode (xm1, 4/1 um), a device four times wider with a 4.7 kohm res_high_po source resistor (xm2, 16/1 um), and a pfet_01v8_lvt mirror. Each branch carries 20 uA at tt, and the diode's gm is 1 / R, so the current tracks the gm of the amplifiers. Six NMOS mirrors of the diode's size sink the amplifier bias currents from a 100 kohm, 0.5 pF bias line filter. VCM is taken from the lowest of four 40 kohm res_high_po units and filtered by 100 kohm and 1 pF. While cmfb_en is low, a transmission gate bypasses the bias line filter and an NMOS bypasses the VCM filter.

The start-up is an inverter made of a weak pull-up (pfet_01v8, 0.42/8 um) and an NMOS sensing vbn, which drives an NMOS from vbp into vbn until vbn passes one threshold. With bias_en low, vbp is clamped to VDD, vbn, vbf and the start-up node are clamped to VSS, and the divider is opened at its top, so vcm falls to VSS through the string. The cell contains 25 MOSFETs.

## 2. Results

The bias_start bench was run at the five locked corners with the stand-in loads (a diode-connected pfet_01v8_lvt of 4/1 um and 50 fF on each ib output, 100 fF on vcm). The figures are listed in the table below.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| start_us (us) | 0 | 0 | 0 | 0 | 0 |
| ib_ua (uA) | 20.55 | 13.06 | 18.51 | 30.72 | 22.06 |
| vcm_v (V) | 0.4476 | 0.4025 | 0.4027 | 0.4925 | 0.4925 |
| en_settle_ns (ns) | 132 | 156 | 168 | 107 | 102 |
| cmfb_ib_pct (%) | 0.94 | 0.28 | 0.62 | 1.28 | 0.80 |
| cmfb_vcm_mv (mV) | 0.86 | 0.69 | 0.77 | 1.30 | 1.42 |
| pd_ua (uA) | 0.0005 | 0.00002 | 0.0012 | 0.151 | 0.0002 |
| active_ua (uA) | 176 | 115 | 157 | 259 | 192 |

The supply currents include the six output currents. At ff_hot most of the power-down current is leakage of the divider's top switch, which also holds vcm at about 5 mV. A start_us of 0 means that ib0 was already within 2 % of its final value when the 10 us ramp ended. With the start-up device's gate tied to VSS, the reference stayed at zero current and the bench printed no start_us.

## 3. Failures found and fixed

### 3.1 Slow settling from bias_en

The first sizing used 10 uA per branch, L 2 um in the core and mirrors, a single pfet_01v8_lvt bypass with its well at VDD, 1 pF on the bias line and 2 pF on vcm. The bench gave en_settle_ns of 581 at tt, and cmfb_ib_pct of 4.6 because vbf had not caught up with vbn when cmfb_en rose. The bypass PMOS has only vbn (about 0.75 V) as its gate drive and carries full body effect, so it barely conducts, and 10 uA charged about 2 pF on the line.

Tying the bypass well to vbn brought tt to 300 ns. A half-size dummy on vbf then held the cmfb_en step to 0.95 % at tt, but ss_cold still read 1002 ns and 21.9 %, and ss_hot 701 ns and 6.2 %. The core was raised to 20 uA per branch with L 1 um and 1:1 output mirrors, which cuts the gate area on the line by a factor of four. The bypass became a transmission gate (pfet_01v8_lvt with its well on vbn, and nfet_01v8_lvt), whose opposite gate edges replace the dummy. The line capacitor went to 0.5 pF and the VCM capacitor to 1 pF. The figures of section 2 followed.

### 3.2 Ringing on the sense current

At ff_cold en_settle_ns read exactly 400 ns. The ib0 sense current alternated between 21.4 and 22.7 uA on successive 2 ns steps, which is trapezoidal ringing and not circuit behaviour. The deck uses gear integration, and ff_cold then reads 102 ns.

### 3.3 Mirror ratio under the compatibility mode

Under the HSPICE compatibility mode that the sign-off runs select, ib0 read 17.1 uA where plain ngspice gave 19.8 uA. A single-device check showed that an 8 um device with nf=2 carries 7 % less than an 8 um device with nf=1 in that mode, and 1 % less in plain ngspice. Every NMOS in the core and the mirrors now uses 4 um fingers, and the reference resistor was set against sign-off runs.
