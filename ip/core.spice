.subckt core vdd vss sub inp inn out vbn vbp vcn vcp en_h enb_h trim_a trim_b
xin vdd vss sub inp inn vbn vbp vcn vcp trim_a trim_b ng pg enb_h input_stage
xout vdd vss sub ng pg out en_h enb_h vbn vbp vcn vcp output_stage
xcomp out ng pg compensation
.ends core
