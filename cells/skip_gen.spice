* ============================================================================
* skip_gen.spice  LFSR pulse skipping and per-period gate registers
* ============================================================================

* ----------------------------------------------------------------------------
* Skip decode
* ----------------------------------------------------------------------------

* A period fires when s3 s2 s1 plus the level does not carry out of three
* bits. Over the 15 states that fires 15 - 2 level periods, so the fired
* fraction falls linearly with level and lies within 0.059 of (8 - level)/8.
* A subcircuit of its own, so that the model's block runs read its table.
.subckt skip_decode s1 s2 s3 skip0 skip1 skip2 fire_c fire vdd vss
Xcarry1         carry1    s1 skip0                       vdd vss  sg13g2_and2_1
Xgenerate2_n    generate2_n   s2 skip1                   vdd vss  sg13g2_nand2_1
Xpropagate2_n   propagate2_n  s2 skip1 carry1            vdd vss  sg13g2_o21ai_1
Xcarry2         carry2    generate2_n propagate2_n       vdd vss  sg13g2_nand2_1
Xgenerate3_n    generate3_n   s3 skip2                   vdd vss  sg13g2_nand2_1
Xpropagate3_n   propagate3_n  s3 skip2 carry2            vdd vss  sg13g2_o21ai_1
Xfire           fire      generate3_n propagate3_n fire_c  vdd vss  sg13g2_and3_1
.ends skip_decode

.subckt skip_gen carrier fire_en rst_n skip0 skip1 skip2 drive_a drive_b vdd vss

* ----------------------------------------------------------------------------
* Carrier clock
* ----------------------------------------------------------------------------

* buf_2 puts one input on the mux output and drives the eleven clock pins
Xclock_buf      clk       carrier                        vdd vss  sg13g2_buf_2
Xclock_inv      clk_n     clk                            vdd vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Reset and fire enable synchronisers
* ----------------------------------------------------------------------------

* rst_n clears both reset flip-flops at once, and through reset_c_n every
* other register; release waits two carrier edges.
Xreset_meta     reset_meta  reset_meta_n  clk  vdd          rst_n      vdd vss  sg13g2_dfrbp_1
Xreset_sync     reset_c_n   reset_sync_n  clk  reset_meta   rst_n      vdd vss  sg13g2_dfrbp_1

Xfire_meta      fire_meta   fire_meta_n   clk  fire_en      reset_c_n  vdd vss  sg13g2_dfrbp_1
Xfire_sync      fire_c      fire_c_n      clk  fire_meta    reset_c_n  vdd vss  sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* LFSR x^4 + x^3 + 1, seed 0001
* ----------------------------------------------------------------------------

* Feedback is s3 xor s2, forced to 1 from 0000 so that a state upset by a
* carrier runt cannot lock up.
Xfeedback_xor   feedback_xor  s3 s2                      vdd vss  sg13g2_xor2_1
Xzero_state     zero_state    s3 s2 s1 s0                vdd vss  sg13g2_nor4_1
Xfeedback_n     feedback_n    feedback_xor zero_state    vdd vss  sg13g2_nor2_1

* While fire_c is low every D input takes the seed. Bit 0 is stored
* inverted, so that the reset flip-flop clears it to the seed's 1.
Xnext0          next0_n   feedback_n  fire_c             vdd vss  sg13g2_and2_1
Xnext1          next1     s0          fire_c             vdd vss  sg13g2_and2_1
Xnext2          next2     s1          fire_c             vdd vss  sg13g2_and2_1
Xnext3          next3     s2          fire_c             vdd vss  sg13g2_and2_1

Xlfsr0          s0_n      s0          clk  next0_n      reset_c_n  vdd vss  sg13g2_dfrbp_1
Xlfsr1          s1        s1_n        clk  next1        reset_c_n  vdd vss  sg13g2_dfrbp_1
Xlfsr2          s2        s2_n        clk  next2        reset_c_n  vdd vss  sg13g2_dfrbp_1
Xlfsr3          s3        s3_n        clk  next3        reset_c_n  vdd vss  sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Skip decode
* ----------------------------------------------------------------------------

Xdecode         s1 s2 s3 skip0 skip1 skip2 fire_c fire   vdd vss  skip_decode

* ----------------------------------------------------------------------------
* Gate registers and drives
* ----------------------------------------------------------------------------

* gate_a changes on the falling edge and gate_b on the rising edge, each
* while the carrier itself holds its drive low.
Xgate_a         gate_a    gate_a_n    clk_n  fire       reset_c_n  vdd vss  sg13g2_dfrbp_1
Xgate_b         gate_b    gate_b_n    clk    gate_a     reset_c_n  vdd vss  sg13g2_dfrbp_1

Xdrive_a        drive_a   clk gate_a                     vdd vss  sg13g2_and2_1
Xdrive_b        drive_b   clk gate_b_n                   vdd vss  sg13g2_nor2_1

.ends skip_gen
