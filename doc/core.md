# Core realization of the bandgap

## 1 Choice

The core is the Brokaw-type realization of architecture section 2.3, the first of its three. Q1 (eight times Q2's units) and Q2 carry equal collector currents at the reset code. The junction difference sits on Q1's emitter resistor R8, and both emitter currents add in the shared emitter string R5 and R9. This is the reading that the paper's section 2.2 gives in words (dVBE on one resistor, equal currents in R6 and R7), and it keeps R6 = R7 as the architecture asks.

The two loop readings were set aside for the reasons below.

| realization | reason it was not chosen |
|---|---|
| composite connection, Q3 and Q4 ratioed like Q1 and Q2 | the amplifier pair's mismatch and base currents enter the PTAT voltage directly, and Q3 and Q4 would need n times the units and a second guard-ringed array |
| one junction difference at ratio n squared | Q1 at one eighth of Q2's current needs R6 and R7 in a ratio of 8, against R6 = R7, and its lower current density takes Q1 further below the card's measured VBE range |

## 2 Circuit

The table lists the core's devices and nodes. Node T is the source of the follower NM10, and the output vref is node T.

| device | from | to | role |
|---|---|---|---|
| NM10 | vdd (drain), gate at the amplifier output | T (source) | source follower that feeds the core |
| R6 | T | X | collector load of Q1, a tapped segment for the magnitude trim |
| R7 | T | Y | collector load of Q2 |
| Q1, 8 q2_units instances | collector X, base B | emitter E1 | large side of the pair |
| Q2, q2_units instances | collector Y, base B | emitter E | small side of the pair |
| R8 | E1 | E | carries Q1's emitter current, holds the junction difference |
| R5 | E | F | upper part of the shared emitter string |
| R9 | F | vss | lower part of the shared string, into which ICTAT and ICQ5 flow |
| Rc (named R4 in the netlist) | B | E | across Q2's base-emitter junction, makes the gain G |
| B to T | wire | | the bases sit on the output |
| NM17 | gate B, source F | drain to the mirror PM14 | CTAT current of the compensation |

The amplifier (Q3, Q4, R3, PM7 and PM8, with cascodes) holds X and Y equal and drives NM10's gate. Q4's base is on the tap of R6 at X and Q3's base is on Y. PM7 is the mirror's diode on Q3's collector, and NM10's gate is on Q4's collector. When vref rises above its balance point, Q2's current grows faster than Q1's, Y falls below X, and Q4 pulls NM10's gate down, so the loop is negative. The first draft of this note put Q3 on X, which made the loop positive (review case C1 in doc/design_review.rst).

Q1 and Q2 run with their collectors below their bases by the drop I R6. That drop divides the amplifier's input offset into the ratio r, so a drop of 40 mV gives Vref about 12 mV per mV of offset (review case C5). The sizer takes the drop as large as the base-collector forward bias allows at 125 C.

## 3 Equations

With base currents set to zero, r = I2/I1 the ratio of the collector currents (1 at the reset code) and nF(T) the emission coefficient, the loop B-E1-E and the nodes E and F give the equations below.

    I1     = nF VT ln(n r) / R8
    V(E)   = (R5 + R9) [(1 + r) I1 + VBE2/Rc] + R9 (ICTAT + ICQ5)
    vref   = VBE2 + V(E)
           = G VBE2 + (1 + r) nF VT ln(n r) (R5 + R9)/R8 + R9 (ICTAT + ICQ5)
    G      = 1 + (R5 + R9)/Rc
    VGS17  = V(B) - V(F) = VBE2 + R5 [(1 + r) I1 + VBE2/Rc]

The gate of NM17 sees VBE2 plus a small PTAT part, which is the form of the paper's equation 2. ICTAT and ICQ5 both return to vss through R9.

## 4 Mapping onto the paper

With G = 1 (Rc open), nF = 1, r = 1, base currents zero and the compensation off, the drawn core gives vref = VBE2 + (2 VT ln n / R8)(R5 + R9). The paper's section 2.2 prints VBE2 + (2 VT ln n / R8)(R5 + R8 + R9). In a Brokaw cell R8 carries only Q1's current, so no realization carries both branch currents through R8. The paper's sum R5 + R8 + R9 is read as the whole resistance that carries both branch currents, which is R5 + R9 here. The mapping is therefore paper R5 to drawn R5 - R8, and paper R8 and R9 to drawn R8 and R9.

## 5 Trim

The magnitude trim moves the amplifier's X input along a tapped segment of R6. The input draws only Q4's base current, so no switch carries a branch current. A tap above the reset tap makes the effective R6 smaller than R7, so r = R6eff/R7 falls below 1. The PTAT term scales with (1 + r) ln(n r), which changes by about 1 % for 1 % of r. This departs from the wording of architecture section 2.5 (a tapped segment between R8 and R9), because a tap there would carry a branch current. The curvature trim is on beta through PM16, as in the architecture.
