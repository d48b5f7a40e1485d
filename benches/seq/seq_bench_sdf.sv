`timescale 1ns/1ps

// gate runs only: measure/seqbench.py writes flops.sdf into the run folder
module seq_bench_sdf;
  initial $sdf_annotate("flops.sdf", seq_bench.sequencer);
endmodule
