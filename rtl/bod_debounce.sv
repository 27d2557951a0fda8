module bod_debounce (
  input  logic clk,
  input  logic por_n,
  input  logic below,
  output logic brownout
);

  localparam int unsigned AssertCount  = 2;
  localparam int unsigned ReleaseCount = 16;

  logic [3:0] count;

  // decisions are settled by the falling edge, half a period after evaluation starts
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n) begin
      brownout <= 1'b1;
      count    <= '0;
    end else if (brownout == below) begin
      count <= '0;
    end else if (brownout && count == 4'(ReleaseCount - 1)) begin
      brownout <= 1'b0;
      count    <= '0;
    end else if (!brownout && count == 4'(AssertCount - 1)) begin
      brownout <= 1'b1;
      count    <= '0;
    end else begin
      count <= count + 4'd1;
    end
  end

endmodule
