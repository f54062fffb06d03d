// Bench that does not compile, for the logic bench's tests
module logic_tb;
  initial begin
    $display("logic bench: 0 checks, 0 failures")
  end
endmodule
