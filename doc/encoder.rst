Encoder
=======

The encoder turns the fifteen outputs of the comparators' SR latches into the converter's 4-bit
code. It is the inverse of the binary-to-thermometer decoder of the segmented current-steering
DAC in Radiation Response of SiGe BiCMOS Mixed-Signal Circuits Intended for Emerging Lunar
Applications (Section IV). That decoder raises one more thermometer line for each step of the
code, and the encoder finds the step from the lines.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - Q01 to Q15
     - input
     - Q_k is high when the input lies above threshold k
   * - CLK
     - input
     - the output register samples on the rising edge
   * - RST
     - input
     - active high, clears the output register
   * - D3 to D0
     - output
     - offset binary, 0 at the most negative input
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Logic
-----

Each thermometer bit is corrected by a three-input majority of itself and its neighbours,
C_k = maj(Q_(k-1), Q_k, Q_(k+1)), with Q00 taken as 1 and Q16 as 0. The Gray code is taken
straight from the corrected bits:

- G3 = C8
- G2 = C4 and not C12
- G1 = (C2 and not C6) or (C10 and not C14)
- G0 = (C1 and not C3) or (C5 and not C7) or (C9 and not C11) or (C13 and not C15)

This is a one-hot stage and a Gray ROM with the redundant gates removed. Each term is a NAND2 of
the lower bit and the inverse of the upper one, and the terms are joined by NAND2, NOR2 and an
inverter. Gray to binary follows (B3 = G3, B2 = B3 xor G2, B1 = B2 xor G1, B0 = B1 xor G0), and
four of our D flip-flops hold B3 to B0 on the rising CLK edge. A sample that the latches decide
at rising edge n is on D3 to D0 after rising edge n+1. With a clean word a single flipped bit
gives the clean code, or a code one step off where the flip sits at the transition.

``hakmatchcells.encoder`` holds the same rule in Python. The test of the block evaluates the
generator's gate list for all 32768 words against the rule written out apart from it.

Layout
------

The encoder is one row of 42 of our CMOS cells (15 majorities, 9 inverters, 10 NAND2, one
NOR2, three XOR2 and four flip-flops) from the CMOS row cells of the README. Each term stands
beside the later of its inputs, and the Gray and binary stages and the register stand in the
middle of the row beside the majority of bit 8, so that no path crosses the whole row. The gates
take the widest devices that the row holds, because they drive 10 to 40 fF of channel wiring.
Above the row lies a channel of Metal4 tracks. Each pin rises to its net's track on Metal3 and
each port comes down to its track on Metal5 from the top edge, so no wire of one net meets
another on its own layer. The tracks are assigned by the left-edge rule. The two majorities at
the ends tie their outer input to a rail through a via stack in the pin's column. Q01 to Q15 lie
along the top edge at the pitch given by ``input_pitch``, by default over the middle input of
their majorities, and CLK, RST and D3 to D0 follow them at 2 um. VDD and VSS are labelled on the
Metal1 rails.
