alpen-beam model parameters: skip decode table from its transistors
* ============================================================================
* model_decode.spice  skip_decode stepped through every state and level
* ============================================================================

* Deck template of model_blocks.py, which fills the marked fields.

.include @HEADER@
.include @NETLIST@
@KIT_CELLS@

vsupply   vdd       0         {vdd}

* ----------------------------------------------------------------------------
* State and level bits, each from a source through 1 kohm with 5 ns edges
* ----------------------------------------------------------------------------
@SOURCES@
rs1       s1_source     s1        1k
rs2       s2_source     s2        1k
rs3       s3_source     s3        1k
rskip0    skip0_source  skip0     1k
rskip1    skip1_source  skip1     1k
rskip2    skip2_source  skip2     1k
rfire     vdd           fire_c    1k

* ----------------------------------------------------------------------------
* Decode, loaded by the D input of gate_a's flip-flop
* ----------------------------------------------------------------------------
xdecode   s1 s2 s3 skip0 skip1 skip2 fire_c fire vdd 0 skip_decode
xgate_a   gate_a gate_a_n 0 fire 0 vdd 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads=1
@RUN@
echo "model_blocks_end = 1"
.endc
.end
