`timescale 1ns / 1ps

module lonvet_sar #(
    parameter int WAKE_CYCLES = 10,
    parameter int FOLLOW_CYCLES = 10,
    parameter int INTEGRATE_CYCLES = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    input  logic       dec,
    input  logic       vok,
    output logic [5:0] code,
    output logic       sel_cal,
    output logic       fb_open,
    output logic       div_en,
    output logic       strobe,
    output logic       ready
);

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    FOLLOW,
    INTEGRATE,
    DECIDE,
    DONE
  } state_t;

  localparam logic [5:0] MID_CODE = 6'b100000;

  state_t state;
  logic [5:0] counter;
  logic [2:0] bit_index;
  logic [5:0] trial_code;
  logic [5:0] final_code;
  logic need_cal;
  logic cal_pending;

  // synchronisers
  logic [1:0] en_sync, cal_sync, vok_sync;
  logic cal_seen;
  logic dec_sample;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= '0;
      cal_sync <= '0;
      vok_sync <= '0;
      cal_seen <= 1'b0;
    end else begin
      en_sync  <= {en_sync[0], en};
      cal_sync <= {cal_sync[0], cal};
      vok_sync <= {vok_sync[0], vok};
      cal_seen <= cal_sync[1];
    end
  end

  wire en_on = en_sync[1];
  wire vok_on = vok_sync[1];
  wire cal_rise = cal_sync[1] & ~cal_seen;

  // en low, however short, sets en_drop without a clock. The gate only ever
  // sets the flop, so a glitch on it can do no more than restart a calibration.
  logic en_drop;
  logic drop_ack;
  wire drop_set_n = en & rst_n;

  always_ff @(posedge clk or negedge drop_set_n) begin
    if (!drop_set_n) en_drop <= 1'b1;
    else if (drop_ack) en_drop <= 1'b0;
  end

  // en_drop changes at any time, so only its synchronised copy may reach the
  // state logic. Every edge that clears the flag also samples it, so a new
  // drop during the acknowledge is still seen.
  logic [1:0] drop_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) drop_sync <= 2'b11;
    else drop_sync <= {drop_sync[0], en_drop};
  end

  wire dropped = drop_sync[1];

  // dec is sampled one cycle after the strobe edge, once the latch has long
  // settled; the code register is the second stage.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dec_sample <= 1'b0;
    else if (state == DECIDE && counter == 6'd0) dec_sample <= dec;
  end

  wire calibrating = (state != IDLE);
  wire abort = calibrating && (dropped || (!vok_on && state != WAKE));

  assign drop_ack = (state == IDLE) && dropped && en_on;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      counter     <= '0;
      bit_index   <= 3'd5;
      trial_code  <= MID_CODE;
      final_code  <= MID_CODE;
      need_cal    <= 1'b1;
      cal_pending <= 1'b0;
      code        <= MID_CODE;
      sel_cal     <= 1'b0;
      fb_open     <= 1'b0;
      div_en      <= 1'b0;
      strobe      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      if (cal_rise) cal_pending <= 1'b1;

      if (abort) begin
        state    <= IDLE;
        need_cal <= 1'b1;
        code     <= final_code;
        sel_cal  <= 1'b0;
        fb_open  <= 1'b0;
        div_en   <= 1'b0;
        strobe   <= 1'b0;
        ready    <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            code    <= final_code;
            sel_cal <= 1'b0;
            fb_open <= 1'b0;
            div_en  <= 1'b0;
            strobe  <= 1'b0;
            if (en_on && !dropped && vok_on && (need_cal || cal_pending)) begin
              state       <= WAKE;
              counter     <= '0;
              bit_index   <= 3'd5;
              trial_code  <= MID_CODE;
              code        <= MID_CODE;
              need_cal    <= 1'b0;
              cal_pending <= 1'b0;
              sel_cal     <= 1'b1;
              div_en      <= 1'b1;
              ready       <= 1'b0;
            end
          end

          // wake wait restarts whenever vok is low
          WAKE: begin
            if (!vok_on) counter <= '0;
            else if (counter == 6'(WAKE_CYCLES - 1)) begin
              state   <= FOLLOW;
              counter <= '0;
            end else counter <= counter + 6'd1;
          end

          FOLLOW: begin
            if (counter == 6'(FOLLOW_CYCLES - 1)) begin
              state   <= INTEGRATE;
              counter <= '0;
              fb_open <= 1'b1;
            end else counter <= counter + 6'd1;
          end

          INTEGRATE: begin
            if (counter == 6'(INTEGRATE_CYCLES - 1)) begin
              state   <= DECIDE;
              counter <= '0;
              strobe  <= 1'b1;
            end else counter <= counter + 6'd1;
          end

          // keep or clear the trial bit, then set the next one
          DECIDE: begin
            if (counter == 6'd0) begin
              strobe  <= 1'b0;
              counter <= 6'd1;
            end else begin
              logic [5:0] kept;
              kept = trial_code;
              if (dec_sample) kept[bit_index] = 1'b0;
              counter <= '0;
              fb_open <= 1'b0;
              if (bit_index == 3'd0) begin
                trial_code <= kept;
                code       <= kept;
                state      <= DONE;
              end else begin
                kept[bit_index-1] = 1'b1;
                trial_code <= kept;
                code       <= kept;
                bit_index  <= bit_index - 3'd1;
                state      <= FOLLOW;
              end
            end
          end

          DONE: begin
            final_code <= trial_code;
            code       <= trial_code;
            sel_cal    <= 1'b0;
            div_en     <= 1'b0;
            ready      <= 1'b1;
            state      <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
