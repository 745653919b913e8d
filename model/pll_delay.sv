// Transport delay for the model's buffers and retimer
`timescale 1ps/1fs

module pll_delay (
  input  logic in,
  input  real  delay_ps,
  output logic out
);

  initial out = 1'b0;

`ifdef VERILATOR
  // Of several pending intra-assignment delays only the last survives here, and edges can come
  // closer together than the delay (the output buffer at the top band), so they wait in a queue.
  realtime due[$];
  logic level[$];
  event pushed;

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
`else
  always @(in) out <= #(delay_ps) in;
`endif

endmodule
