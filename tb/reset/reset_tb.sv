`timescale 1ns / 1ps

module reset_tb;

  logic             clk_logic = 1'b0;
  logic             rstn;
  logic             s_sign = 1'b0;
  logic             s_harm = 1'b0;
  logic             vlo = 1'b0;
  logic             vsrch = 1'b0;
  logic             vhi = 1'b0;
  logic [3:0]       addr = 4'h0;
  logic [7:0]       wdata = 8'h00;
  logic             we = 1'b0;
  logic [7:0]       rdata;
  logic [2:0]       band;
  logic             preset;
  logic             pump_en;
  logic             byp;
  logic [3:0]       sela;
  logic [3:0]       selb;
  logic [3:0][15:0] w;

  int unknown_outputs = 0;
  int preset_missing = 0;
  int checks = 0;

  dll_logic dut (.*);

  task automatic check_outputs(input string point, input bit in_reset);
    int unknown;
    unknown = $isunknown(rdata) + $isunknown(band) + $isunknown(preset) + $isunknown(pump_en)
            + $isunknown(byp) + $isunknown(sela) + $isunknown(selb) + $isunknown(w);
    checks++;
    if (unknown != 0) begin
      $display("miss %s: %0d outputs unknown (rdata %b band %b preset %b pump_en %b byp %b sela %b selb %b w %h)",
               point, unknown, rdata, band, preset, pump_en, byp, sela, selb, w);
      unknown_outputs += unknown;
    end
    if (in_reset && (preset !== 1'b1 || pump_en !== 1'b0)) begin
      $display("miss %s: preset %b pump_en %b in reset", point, preset, pump_en);
      preset_missing++;
    end
  endtask

  task automatic clock_cycles(input int cycles);
    repeat (cycles) begin
      #5 clk_logic = 1'b1;
      #5 clk_logic = 1'b0;
    end
  endtask

  initial begin
    // Reset is driven from the unknown level, because an initial value of 0 gives the
    // asynchronous reset no edge in simulation.
    #1 rstn = 1'b0;
    #20;
    check_outputs("power-up reset, no clock", 1'b1);

    // release, then the first cycles of the search
    clock_cycles(2);
    check_outputs("reset held, two cycles", 1'b1);
    #3 rstn = 1'b1;
    clock_cycles(4);
    check_outputs("after release", 1'b0);
    if (preset !== 1'b1) begin
      $display("miss after release: preset %b while the search presets", preset);
      preset_missing++;
    end

    // released loop, then reset again with the clock stopped
    clock_cycles(40);
    check_outputs("released", 1'b0);
    if (pump_en !== 1'b1 || preset !== 1'b0) begin
      $display("miss released: pump_en %b preset %b, the loop was not released", pump_en, preset);
      preset_missing++;
    end
    #2 rstn = 1'b0;
    #1;
    check_outputs("reset asserted, no clock", 1'b1);
    #100;
    check_outputs("reset held 100 ns, no clock", 1'b1);

    // register writes, then reset and release again
    #2 rstn = 1'b1;
    clock_cycles(3);
    addr = 4'h0; wdata = 8'h07; we = 1'b1;
    clock_cycles(1);
    addr = 4'h4; wdata = 8'h2a;
    clock_cycles(1);
    we = 1'b0; addr = 4'h2;
    clock_cycles(20);
    check_outputs("hold and bypass set", 1'b0);
    rstn = 1'b0;
    #1;
    check_outputs("reset from hold, no clock", 1'b1);
    if (byp !== 1'b0) begin
      $display("miss reset from hold: byp %b", byp);
      unknown_outputs++;
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("preset_missing = %0d", preset_missing);
    $finish;
  end

endmodule
