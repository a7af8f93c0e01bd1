module pigrail_ctrl #(
  parameter int COLLAPSE = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        below,
  input  logic [3:0]  trim,
  output logic        fire,
  output logic [15:0] tap,
  output logic        pre_n,
  output logic        run
);

  logic [$clog2(COLLAPSE)-1:0] burst;
  logic collapse;

  // a run of fired cycles longer than any designed burst means that the stage cannot hold the
  // output, so the run ends after COLLAPSE pulses and the precharge device carries the rail
  assign collapse = fire && burst == COLLAPSE - 1;

  // clk is CKD, so fire takes the comparator's decision of the same cycle.
  // After reset, EN low or a collapse, the output is precharged at the lowest tap until the
  // comparator first reads it above that threshold; pulsing from a low output would drive the
  // flying-capacitor nodes beyond the rails.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run   <= 1'b0;
      fire  <= 1'b0;
      burst <= '0;
    end else begin
      if (!en || collapse)
        run <= 1'b0;
      else if (!below)
        run <= 1'b1;
      fire  <= run & below & en & ~collapse;
      burst <= fire ? burst + 1'b1 : '0;
    end
  end

  // no precharge while the converter is held in reset or disabled
  assign pre_n = run | ~en | ~rst_n;

  always_comb begin
    tap = '0;
    if (run)
      tap[trim] = 1'b1;
    else
      tap[0] = 1'b1;
  end

endmodule
