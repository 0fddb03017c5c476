`timescale 1ps/1fs

module activity_dump;

  localparam int RUN_STATE = 5;
  localparam real SETTLE = 500000.0;
  localparam real WINDOW = 1000000.0;

  // a microsecond of the run step, half a microsecond after bring-up ends
  initial begin
    wait (rx_model.dut.seq_state == RUN_STATE);
    #(SETTLE);
    $dumpfile("activity.vcd");
    $dumpvars(0, rx_model.dut);
    $display("activity: window from %.0f ps", $realtime);
    #(WINDOW);
    $dumpflush;
    $display("activity: window to %.0f ps", $realtime);
    $finish;
  end

endmodule
