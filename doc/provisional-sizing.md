# Provisional sizing of the bandgap core

## 1 Purpose

This note gives the first-order hand calculation behind designs/bandgap.toml. The numbers let the layout generators draw the first cells before the sizer exists. The sizer (`hoptrim size bandgap`) replaces every value, and the generators read the design file only, so no size is held in the code.

No circuit was simulated for this note. Every figure below is a hand calculation with the kit values of kit-notes.md section 1.

## 2 Core current and R8

The core is planned at about 1 uA per branch with a density ratio n = 8. The PTAT loop holds two junction differences at ratio n (architecture 2.3), and ngspice's VBIC scales each with nF = 1.018 at 27 C.

    2 nF VT ln 8 = 2 x 1.018 x 25.865 mV x 2.079 = 109.5 mV

The resistor unit is one rppd strip of w = 1 um and l = 20 um. The kit's PCell gives it 5239 ohm, which is 20 squares at 260 ohm/sq and about 39 ohm of heads. R8 is 20 units, so the loop current follows.

    R8 = 20 x 5239 ohm = 104.8 kohm
    I  = 109.5 mV / 104.8 kohm = 1.05 uA

R6 and R7 are equal as in the paper (section 2.2). Each carries one junction difference at 1.05 uA, so each is 54.7 mV / 1.05 uA = 52.4 kohm, or 10 units.

## 3 Gain of the string and G

The first-order zero-TC voltage of the npn13G2 pair is 1.044 V at 27 C (kit-notes.md). With VBE2 = 0.665 V at 1 uA, the string must add about 0.38 V, which is a PTAT gain K of about 3.5.

    K   = (R5 + R8 + R9 + trim units below the reset tap) / R8 = (30 + 20 + 12 + 8) / 20 = 3.5
    VBG = 0.665 V + 3.5 x 109.5 mV = 1.048 V

The untrimmed range of 1.15 V to 1.30 V needs the scale G of architecture 2.3. A provisional G of 1.15 gives Vref = 1.205 V at the reset code, near the middle of the range. The resistor that makes G is not in the cell rstring yet.

## 4 Magnitude trim

The trim segment between R8 and R9 has 16 taps with one unit between neighbours, so 15 units in all. One unit changes K by 1/20, which moves Vref by the amount below.

    step = G x 109.5 mV / 20 = 6.3 mV, or 0.52 % of 1.205 V

With the reset code at tap 8, the codes reach from 8 units below to 7 units above, which is -4.2 % to +3.7 % of Vref. The steps are equal in resistance. The sizer grades them for equal Vref steps later (architecture 2.5).

## 5 HBT unit count

The kit spreads each npn13G2 instance's area by 10 % (one sigma), about 2.6 mV of VBE. The design review (DR8) shows that a single-emitter Q2 gives too much spread, so Q2 is four units and Q1 is 32 units. The estimate below counts only Q1 and Q2. The amplifier pair and the resistors add to it.

| quantity | value |
|---|---|
| VBE sigma of Q2 (4 units) | 2.6 mV / 2 = 1.30 mV |
| VBE sigma of Q1 (32 units) | 2.6 mV / 5.66 = 0.46 mV |
| sigma of the junction difference | 1.38 mV |
| sigma of Vref, G (K x 1.38 mV and 1.30 mV in quadrature) | 5.7 mV, or 0.48 % |

Three sigma is 1.4 % of Vref, which leaves about 2.2 % of the trim range for the corner spread. The sizer computes sigma(Vref) from the kit's mismatch parameters and checks it against a 40-sample ngspice run (DR8).

## 6 Values in the design file

The table lists the provisional values that designs/bandgap.toml holds.

| quantity | value |
|---|---|
| Q2 units, Q1 units | 4, 32, each npn13G2 with Nx = 1 |
| rppd unit | w = 1 um, l = 20 um, 5239 ohm |
| R5, R6, R7, R8, R9 | 30, 10, 10, 20, 12 units |
| trim segment | 15 units, one between neighbouring taps |
| dummy strips | 2 at each end of the string |
| branch current | 1.05 uA |
| G | 1.15 |
