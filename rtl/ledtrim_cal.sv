// Ledtrim start-up calibration

module ledtrim_cal (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cmp,
    output logic       cal,
    output logic       pre,
    output logic       pump,
    output logic       strobe,
    output logic       pfd_en,
    output logic [3:0] trim,
    output logic       done
);

  // Phase of a bit, one REF cycle each
  localparam logic [2:0] PRECHARGE = 3'd0;
  localparam logic [2:0] LAST_PULSE = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;

  logic [1:0] reset_sync;
  logic       run_rstn;
  logic       precharge;
  logic       precharge_over;
  logic       active;
  logic [1:0] bit_index;
  logic [2:0] phase;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_rstn = reset_sync[1];

  // Search, MSB first
  always_ff @(posedge clk or negedge run_rstn) begin
    if (!run_rstn) begin
      active    <= 1'b0;
      done      <= 1'b0;
      cal       <= 1'b1;
      precharge <= 1'b1;
      strobe    <= 1'b0;
      pfd_en    <= 1'b0;
      trim      <= 4'b0000;
      bit_index <= 2'd3;
      phase     <= PRECHARGE;
    end else if (!active && !done) begin
      active <= 1'b1;
      trim   <= 4'b1000;
      phase  <= PRECHARGE;
    end else if (active) begin
      case (phase)
        PRECHARGE: begin
          precharge <= 1'b0;
          phase     <= phase + 3'd1;
        end

        LAST_PULSE: begin
          strobe <= 1'b1;
          phase  <= DECIDE;
        end

        DECIDE: begin
          strobe          <= 1'b0;
          precharge       <= 1'b1;
          phase           <= PRECHARGE;
          trim[bit_index] <= !cmp;
          if (bit_index == 2'd0) begin
            active <= 1'b0;
            done   <= 1'b1;
            cal    <= 1'b0;
            pfd_en <= 1'b1;
          end else begin
            bit_index           <= bit_index - 2'd1;
            trim[bit_index - 1] <= 1'b1;
          end
        end

        default: phase <= (phase > DECIDE) ? PRECHARGE : phase + 3'd1;
      endcase
    end
  end

  // Change PUMP on the falling edge of REF so that each forced pulse is a whole high phase
  always_ff @(negedge clk or negedge run_rstn) begin
    if (!run_rstn) begin
      pump           <= 1'b0;
      precharge_over <= 1'b0;
    end else begin
      pump           <= active && (phase < LAST_PULSE);
      precharge_over <= active && (phase == PRECHARGE);
    end
  end

  // End the precharge on the falling edge that raises PUMP, so that S3 and S3R are open
  // half a cycle before the first forced pulse. Only one of the two registers changes on
  // any edge, so PRE has no runt pulse.
  assign pre = precharge && !precharge_over;

endmodule
