`timescale 1ps/1fs

module activity_dump;

  real start, finish;

  // OpenSTA takes a VCD variable as a pin name, so the dump goes one level into the flat
  // netlist's cells to give every cell pin its own variable
  initial begin
    if (!$value$plusargs("window_start=%f", start) || !$value$plusargs("window_end=%f", finish)
        || finish <= start)
      $fatal(1, "activity: no window, or an empty one");
    #(start);
    $dumpfile("activity.vcd");
    $dumpvars(2, rx_model.dut);
    $display("activity: window from %.0f ps", $realtime);
    #(finish - start);
    $dumpflush;
    $display("activity: window to %.0f ps", $realtime);
    $finish;
  end

endmodule
