module dll_stepper (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        step,
  input  logic [5:0]  target,
  output logic        sela,
  output logic        selb,
  output logic [15:0] w,
  output logic        settled
);

  logic [5:0] code;
  logic [5:0] distance;
  logic       ascending;
  logic       full;
  logic       empty;
  logic       canonical;
  logic       up;
  logic       down;

  // The w count rises with the code where sela equals selb and falls elsewhere. A quadrant
  // boundary is crossed in two steps, the w bit first and the select next, so that sela only
  // changes with every w bit set and selb only with none.
  assign distance  = target - code;
  assign ascending = (sela == selb);
  assign full      = &w;
  assign empty     = ~|w;
  assign canonical = !(ascending && full) && !(!ascending && empty);
  assign up        = (distance != 6'd0 && distance <= 6'd32) || (distance == 6'd0 && !canonical);
  assign down      = distance > 6'd32;
  assign settled   = (distance == 6'd0) && canonical;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      sela <= 1'b0;
      selb <= 1'b0;
      w    <= '0;
      code <= '0;
    end else if (step && up) begin
      if (ascending) begin
        if (full) begin
          sela <= !sela;
        end else begin
          w    <= {w[14:0], 1'b1};
          code <= code + 6'd1;
        end
      end else begin
        if (empty) begin
          selb <= !selb;
        end else begin
          w    <= {1'b0, w[15:1]};
          code <= code + 6'd1;
        end
      end
    end else if (step && down) begin
      if (ascending) begin
        if (empty) begin
          selb <= !selb;
        end else begin
          w    <= {1'b0, w[15:1]};
          code <= code - 6'd1;
        end
      end else begin
        if (full) begin
          sela <= !sela;
        end else begin
          w    <= {w[14:0], 1'b1};
          code <= code - 6'd1;
        end
      end
    end
  end

endmodule
