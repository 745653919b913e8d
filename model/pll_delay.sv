// Transport delay for the model's buffers and retimer
`timescale 1ps/1fs

module pll_delay (
  input  logic in,
  input  real  delay_ps,
  output logic out
);

  // Edges can come closer together than the delay (obuf at the top band), so every pending edge
  // is queued. Intra-assignment delays are not used because Verilator drops all but the last one.
  realtime due[$];
  logic level[$];
  event pushed;

  initial out = 1'b0;

  always @(in) begin
    due.push_back($realtime + delay_ps);
    level.push_back(in);
    ->pushed;
  end

  initial forever begin
    if (due.size() == 0) @(pushed);
    else begin
      if (due[0] > $realtime) #(due[0] - $realtime);
      out = level.pop_front();
      void'(due.pop_front());
    end
  end

endmodule
