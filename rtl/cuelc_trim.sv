// Search of the oscillator's 5-bit tail code, MSB first, and its correction on a band change.
`timescale 1ns / 1ps

module cuelc_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [4:0] fuse_code,
    input  logic       fuse_valid,
    input  logic [3:0] band,       // PLL band code k3..k0, synchronous to clk
    output logic [4:0] code,
    output logic       busy,
    output logic       done,
    output logic [4:0] fuse_data,
    output logic       fuse_wr
);

  logic [4:0] trial;      // one-hot bit under test
  logic       start_q;    // start edge detect
  logic [4:0] decided;    // trial bit resolved by cmp
  logic [4:0] next_code;  // decided plus next trial bit

  logic [3:0] band_q;      // band of the last search, fuse load or correction
  logic       fuse_q;      // fuse_valid edge detect
  logic       correcting;  // busy with a channel correction
  logic       first;       // first decision of a correction
  logic       step_up;     // direction of the correction
  logic       corrected;   // code moved away from fuse_code while fuse_valid is high
  logic       request;     // band moved since band_q
  logic       move_up;
  logic       move_down;

  always_comb begin
    decided   = cmp ? (code & ~trial) : code;
    next_code = decided | (trial >> 1);
  end

  // CHANNEL CORRECTION
  // The first decision sets the direction. Stepping up, a decision of 1 steps back one and
  // ends, so the code ends, like the search's, at the largest code whose decision is 0.
  always_comb begin
    request   = done && (band != band_q);
    move_up   = first ? !cmp : step_up;
    move_down = !move_up;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 5'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fuse_data  <= 5'b0;
      fuse_wr    <= 1'b0;
      trial      <= 5'b0;
      start_q    <= 1'b0;
      band_q     <= 4'b0;
      fuse_q     <= 1'b0;
      correcting <= 1'b0;
      first      <= 1'b0;
      step_up    <= 1'b0;
      corrected  <= 1'b0;
    end else begin
      start_q <= start;
      fuse_q  <= fuse_valid;
      fuse_wr <= 1'b0;
      if (!fuse_valid) corrected <= 1'b0;

      // FUSE LOAD
      // A held fuse_valid gives way to a band change once loaded, so a correction can move
      // the code away from fuse_code and keep it there.
      if (fuse_valid && (!fuse_q || (!corrected && !request))) begin
        code       <= fuse_code;
        busy       <= 1'b0;
        done       <= 1'b1;
        trial      <= 5'b0;
        correcting <= 1'b0;
        corrected  <= 1'b0;
        band_q     <= band;

      // CORRECTION STEPS
      end else if (correcting) begin
        first   <= 1'b0;
        step_up <= move_up;
        if ((move_up && cmp) || (move_down && !cmp)) begin
          if (move_up) code <= code - 5'd1;
          correcting <= 1'b0;
          busy       <= 1'b0;
          done       <= 1'b1;
        end else if ((move_up && code == 5'd31) || (move_down && code == 5'd0)) begin
          correcting <= 1'b0;
          busy       <= 1'b0;
          done       <= 1'b1;
        end else if (move_up) begin
          code <= code + 5'd1;
        end else begin
          code <= code - 5'd1;
        end

      // SEARCH
      end else if (busy) begin
        code  <= next_code;
        trial <= trial >> 1;
        if (trial == 5'b00001) begin
          busy      <= 1'b0;
          done      <= 1'b1;
          fuse_data <= decided;
          fuse_wr   <= 1'b1;
        end

      end else if (start && !start_q && !fuse_valid) begin
        code   <= 5'b10000;
        trial  <= 5'b10000;
        busy   <= 1'b1;
        done   <= 1'b0;
        band_q <= band;

      // A band change during a search or a correction is seen once it has ended, because
      // request needs done, and it then starts a new correction.
      end else if (request) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        correcting <= 1'b1;
        first      <= 1'b1;
        corrected  <= fuse_valid;
        band_q     <= band;
      end
    end
  end

endmodule
