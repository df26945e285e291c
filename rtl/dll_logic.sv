module dll_logic (
  input  logic             clk_logic,
  input  logic             rstn,

  input  logic             s_sign,
  input  logic             s_harm,
  input  logic             vlo,
  input  logic             vsrch,
  input  logic             vhi,

  input  logic [3:0]       addr,
  input  logic [7:0]       wdata,
  input  logic             we,
  output logic [7:0]       rdata,

  output logic [2:0]       band,
  output logic             preset,
  output logic             pump_en,
  output logic             byp,
  output logic [3:0]       sela,
  output logic [3:0]       selb,
  output logic [3:0][15:0] w
);

  logic [1:0]      reset_pipe;
  logic            reset_n;
  logic            sign, harmonic, rail_low, search_low, rail_high;
  logic            enable, hold, manual, restart;
  logic [2:0]      manual_band;
  logic [7:0]      step_interval;
  logic [7:0]      step_count;
  logic            step;
  logic [3:0][5:0] lane_target;
  logic [3:0]      lane_settled;
  logic [5:0]      status;
  logic [1:0]      events;

  // reset, asserted at once and released on the clock
  always_ff @(posedge clk_logic or negedge rstn) begin
    if (!rstn) begin
      reset_pipe <= '0;
    end else begin
      reset_pipe <= {reset_pipe[0], 1'b1};
    end
  end
  assign reset_n = reset_pipe[1];

  dll_sync #(.WIDTH(5)) analog_sync (
    .clock   (clk_logic),
    .reset_n (reset_n),
    .in      ({s_sign, s_harm, vlo, vsrch, vhi}),
    .out     ({sign, harmonic, rail_low, search_low, rail_high})
  );

  dll_registers registers (
    .clock            (clk_logic),
    .reset_n          (reset_n),
    .addr             (addr),
    .wdata            (wdata),
    .we               (we),
    .rdata            (rdata),
    .enable           (enable),
    .hold             (hold),
    .bypass           (byp),
    .manual           (manual),
    .manual_band      (manual_band),
    .restart          (restart),
    .step_interval    (step_interval),
    .lane_target      (lane_target),
    .band             (band),
    .status           (status),
    .events           (events),
    .lane_settled     (lane_settled)
  );

  dll_sequencer sequencer (
    .clock            (clk_logic),
    .reset_n          (reset_n),
    .enable           (enable),
    .hold             (hold),
    .manual           (manual),
    .manual_band      (manual_band),
    .restart          (restart),
    .sign             (sign),
    .harmonic         (harmonic),
    .rail_low         (rail_low),
    .search_low       (search_low),
    .rail_high        (rail_high),
    .band             (band),
    .preset           (preset),
    .pump_en          (pump_en),
    .status           (status),
    .events           (events)
  );

  // step rate
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      step_count <= '0;
    end else if (step) begin
      step_count <= '0;
    end else begin
      step_count <= step_count + 8'd1;
    end
  end
  assign step = (step_count >= step_interval);

  for (genvar lane = 0; lane < 4; lane++) begin : lanes
    dll_stepper stepper (
      .clock   (clk_logic),
      .reset_n (reset_n),
      .step    (step),
      .target  (lane_target[lane]),
      .sela    (sela[lane]),
      .selb    (selb[lane]),
      .w       (w[lane]),
      .settled (lane_settled[lane])
    );
  end

endmodule
