module dll_registers (
  input  logic            clock,
  input  logic            reset_n,

  input  logic [3:0]      addr,
  input  logic [7:0]      wdata,
  input  logic            we,
  output logic [7:0]      rdata,

  output logic            enable,
  output logic            hold,
  output logic            bypass,
  output logic            manual,
  output logic [2:0]      manual_band,
  output logic            restart,
  output logic [7:0]      step_interval,
  output logic [3:0][5:0] lane_target,

  input  logic [2:0]      band,
  input  logic [5:0]      status,   // STATUS bits 5 to 0
  input  logic [1:0]      events,   // loss of lock, false lock
  input  logic [3:0]      lane_settled
);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] BAND   = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] STEP   = 4'h3;
  localparam logic [3:0] LANE0  = 4'h4;
  localparam logic [3:0] LANE1  = 4'h5;
  localparam logic [3:0] LANE2  = 4'h6;
  localparam logic [3:0] LANE3  = 4'h7;

  logic       false_lock_sticky;
  logic       loss_sticky;
  logic [7:0] read_value;
  logic [1:0] lane;

  assign lane = addr[1:0];

  // register writes
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable            <= 1'b1;
      hold              <= 1'b0;
      bypass            <= 1'b0;
      manual            <= 1'b0;
      manual_band       <= 3'd4;
      restart           <= 1'b0;
      step_interval     <= 8'd0;
      lane_target       <= '0;
      false_lock_sticky <= 1'b0;
      loss_sticky       <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (we) begin
        case (addr)
          CTRL: begin
            enable <= wdata[0];
            hold   <= wdata[1];
            bypass <= wdata[2];
            manual <= wdata[4];
            // A change of mode or a restart request starts a new search.
            restart <= wdata[3] || (wdata[4] != manual);
          end
          BAND: begin
            manual_band <= (wdata[2:0] > 3'd4) ? 3'd4 : wdata[2:0];
            restart     <= manual;
          end
          STEP: step_interval <= wdata;
          LANE0, LANE1, LANE2, LANE3: lane_target[lane] <= wdata[5:0];
          default: ;
        endcase
      end

      // sticky flags, write one to clear
      if (events[0]) begin
        false_lock_sticky <= 1'b1;
      end else if (we && addr == STATUS && wdata[6]) begin
        false_lock_sticky <= 1'b0;
      end
      if (events[1]) begin
        loss_sticky <= 1'b1;
      end else if (we && addr == STATUS && wdata[7]) begin
        loss_sticky <= 1'b0;
      end
    end
  end

  // register reads
  always_comb begin
    read_value = '0;
    case (addr)
      CTRL:   read_value = {3'b000, manual, 1'b0, bypass, hold, enable};
      BAND:   read_value = {1'b0, manual_band, 1'b0, band};
      STATUS: read_value = {loss_sticky, false_lock_sticky, status};
      STEP:   read_value = step_interval;
      LANE0, LANE1, LANE2, LANE3:
              read_value = {lane_settled[lane], 1'b0, lane_target[lane]};
      default: ;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      rdata <= '0;
    end else begin
      rdata <= read_value;
    end
  end

endmodule
