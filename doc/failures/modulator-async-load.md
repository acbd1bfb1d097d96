# Modulator ratio register with an asynchronous load

**Seen.** Synthesis of the whole logic in Yosys left five `$_ALDFF_PN_` cells, flip-flops whose asynchronous reset loads a signal rather than a constant. They were the modulator's `div_ctrl` register, which reset loaded with the integer word. ASAP7 has no such flip-flop.

**Cause.** A reset value taken from the integer word lets a held accumulator divide by N, but it makes the reset value a signal.

**Fix.** The modulator registers only the carry, reset to zero, and `div_ctrl` is the integer word plus that carry. The ratio still changes only at the divided clock's edge, and a held accumulator divides by N. Synthesis now maps every register to a flip-flop with a constant reset.
