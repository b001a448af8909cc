// Gate delays
`timescale 1ns / 1ps

module gate_delays;

  string path;

  // Annotate the netlist under the bench
  initial begin
    if (!$value$plusargs("sdf=%s", path)) $fatal(1, "no delay file given with +sdf=FILE");
    $sdf_annotate(path, sequencer_tb.dut);
    $display("* delays from %s", path);
  end

endmodule
