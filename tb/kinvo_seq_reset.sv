`timescale 1ns / 1ps

module kinvo_seq_reset;

  localparam real PERIOD_NS = 31.25;

  logic clk_ref;
  logic en;
  logic det;
  logic bias_en;
  logic bias_enb;
  logic det_clk;
  logic det_clk_en;
  logic ready;
  logic timeout;

  kinvo_digital dut (.*);

  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    clk_ref = 1'b1;
    #(PERIOD_NS / 2);
    clk_ref = 1'b0;
    #(PERIOD_NS / 2);
  end

  string step = "";
  int unknowns = 0;
  int samples = 0;

  // each output bit is judged on its own: Icarus 13 gives $isunknown of a
  // concatenation as 1 whatever its bits
  task automatic judge(input string port, input logic value);
    samples++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("UNKNOWN %s: %s is %b at %0.3f ns", step, port, value, $realtime);
    end
  endtask

  // DET_CLK is not judged: it is a gated copy of CLK_REF, unknown until the
  // reference starts and high until CLK_REF falls after EN does
  task automatic sample();
    judge("bias_en", bias_en);
    judge("bias_enb", bias_enb);
    judge("det_clk_en", det_clk_en);
    judge("ready", ready);
    judge("timeout", timeout);
  endtask

  task automatic sample_cycles(input int count);
    repeat (count) begin
      @(negedge clk_ref);
      sample();
    end
  endtask

  // EN falls, then the outputs are judged at once and over some cycles
  task automatic reset_and_sample(input int count);
    en = 1'b0;
    #0.5;
    sample();
    if (count > 0) sample_cycles(count);
  endtask

  initial begin
    // inputs and state unknown until VDDD is up, then EN is driven low with
    // CLK_REF still stopped: the reset must not wait for a clock
    step = "power-up, no clock";
    #2;
    reset_and_sample(0);
    #100;
    sample();

    step = "clock running, DET unknown";
    clock_on = 1'b1;
    sample_cycles(8);

    step = "clock running, DET toggling";
    repeat (8) begin
      @(posedge clk_ref);
      #3 det = ~det;
      if (det === 1'bx) det = 1'b0;
      @(negedge clk_ref);
      sample();
    end

    step = "after READY";
    det = 1'b1;
    @(posedge clk_ref);
    #8 en = 1'b1;
    repeat (12) @(posedge clk_ref);
    #8;
    reset_and_sample(8);

    step = "after TIMEOUT, EN falling on a clock edge";
    det = 1'b0;
    @(posedge clk_ref);
    #8 en = 1'b1;
    repeat (70) @(posedge clk_ref);
    reset_and_sample(8);

    step = "mid-hold, EN falling on a clock edge";
    det = 1'b1;
    @(posedge clk_ref);
    #8 en = 1'b1;
    repeat (6) @(posedge clk_ref);
    reset_and_sample(8);

    step = "EN low for 1 ns between edges";
    @(posedge clk_ref);
    #8 en = 1'b1;
    repeat (6) @(posedge clk_ref);
    #8 en = 1'b0;
    #1 en = 1'b1;
    #0.5 sample();
    reset_and_sample(8);

    step = "clock stopped high, DET unknown";
    @(posedge clk_ref);
    #8 en = 1'b1;
    repeat (6) @(posedge clk_ref);
    clock_on = 1'b0;
    det = 1'bx;
    #(2 * PERIOD_NS);
    clk_ref = 1'b1;
    #5;
    reset_and_sample(0);
    #200;
    sample();

    $display("reset test: %0d unknown outputs in %0d samples", unknowns, samples);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "reset test: stopped by the watchdog in step %s", step);
  end

endmodule
