// Embrix PLL control logic. The sequencer finds the VCO band with the div128 band counter, closes
// the loop with the divider realigned and the helper pump alone, hands over to the detector pump,
// and watches the lock through fll_far and the count. In lock the window comparator steps the
// tracking bank. Everything runs on clk_logic except the band counter, which is clocked by div128.
module embrix_logic #(
    parameter int CLOSE_WAIT    = 80,
    parameter int REALIGN_QUIET = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div128,
    input  logic        fll_active,
    input  logic        fll_far,
    input  logic        win_lo,
    input  logic        win_hi,
    input  logic        reg_write,
    input  logic [ 2:0] reg_addr,
    input  logic [ 7:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [ 5:0] code,
    output logic [ 3:0] track,
    output logic        bias_en,
    output logic        loop_en,
    output logic        pd_en,
    output logic        fll_en,
    output logic        div_hold
);

  logic               reset_n;
  logic               fll_active_fall;
  logic               fll_active_sync;
  logic               fll_far_fall;
  logic               fll_far_rise_sync;
  logic               fll_far_fall_sync;
  logic               win_lo_sync;
  logic               win_hi_sync;

  logic               count_clear_n;
  logic               count_enable;
  logic        [ 9:0] count;
  logic               alive;
  logic               window_run;
  logic               window_fine;
  logic               window_done;
  logic               window_dead;
  logic signed [10:0] window_error;

  logic               launch;
  logic               launch_preset;
  logic               launch_warm;
  logic               track_en;
  logic        [ 5:0] preset;
  logic        [ 5:0] found;
  logic               load;
  logic        [ 5:0] load_code;
  logic               locked;
  logic               search_done;
  logic               search_fail;
  logic               lost_event;
  logic               limit_event;
  logic               settled;
  logic               far;
  logic               loss;

  // Bias comes up on the first clock. The rest is released one clock later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bias_en <= 1'b0;
    else bias_en <= 1'b1;
  end

  embrix_synchroniser reset_synchroniser (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (1'b1),
      .q    (reset_n)
  );

  // The helper updates its flags once a reference cycle, twice a logic cycle, so a flag that is
  // high for one comparison can fall between two rising edges. Both flags are also sampled on the
  // falling edge. Either sample of fll_active counts as high, and the lock monitor takes the two
  // samples of fll_far apart.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      fll_active_fall <= 1'b0;
      fll_far_fall    <= 1'b0;
    end else begin
      fll_active_fall <= fll_active;
      fll_far_fall    <= fll_far;
    end
  end

  // Analog status inputs
  embrix_synchroniser #(
      .WIDTH(5)
  ) input_synchroniser (
      .clk  (clk),
      .rst_n(reset_n),
      .d    ({fll_active | fll_active_fall, fll_far, fll_far_fall, win_lo, win_hi}),
      .q    ({fll_active_sync, fll_far_rise_sync, fll_far_fall_sync, win_lo_sync, win_hi_sync})
  );

  // Band count
  embrix_band_counter band_counter (
      .div128 (div128),
      .rst_n  (reset_n),
      .clear_n(count_clear_n),
      .enable (count_enable),
      .count  (count),
      .alive  (alive)
  );

  embrix_count_window count_window (
      .clk    (clk),
      .rst_n  (reset_n),
      .run    (window_run),
      .fine   (window_fine),
      .count  (count),
      .alive  (alive),
      .clear_n(count_clear_n),
      .enable (count_enable),
      .done   (window_done),
      .dead   (window_dead),
      .error  (window_error)
  );

  // Sequence, lock watch and tracking
  embrix_sequencer #(
      .CLOSE_WAIT   (CLOSE_WAIT),
      .REALIGN_QUIET(REALIGN_QUIET)
  ) sequencer (
      .clk          (clk),
      .rst_n        (reset_n),
      .launch       (launch),
      .launch_preset(launch_preset),
      .launch_warm  (launch_warm),
      .preset       (preset),
      .code         (code),
      .fll_active   (fll_active_sync),
      .window_done  (window_done),
      .window_dead  (window_dead),
      .window_error (window_error),
      .settled      (settled),
      .far          (far),
      .loss         (loss),
      .load         (load),
      .load_code    (load_code),
      .window_run   (window_run),
      .window_fine  (window_fine),
      .loop_en      (loop_en),
      .pd_en        (pd_en),
      .fll_en       (fll_en),
      .div_hold     (div_hold),
      .locked       (locked),
      .search_done  (search_done),
      .search_fail  (search_fail),
      .lost_event   (lost_event),
      .found        (found)
  );

  embrix_lock_monitor lock_monitor (
      .clk         (clk),
      .rst_n       (reset_n),
      .watch       (pd_en),
      .locked      (locked),
      .far_any     (fll_far_rise_sync | fll_far_fall_sync),
      .far_all     (fll_far_rise_sync & fll_far_fall_sync),
      .window_done (window_done),
      .window_error(window_error),
      .settled     (settled),
      .far         (far),
      .loss        (loss)
  );

  embrix_tracking tracking (
      .clk      (clk),
      .rst_n    (reset_n),
      .load     (load),
      .load_code(load_code),
      .enable   (locked && track_en),
      .win_lo   (win_lo_sync),
      .win_hi   (win_hi_sync),
      .code     (code),
      .track    (track),
      .limit    (limit_event)
  );

  // Registers
  embrix_registers registers (
      .clk          (clk),
      .rst_n        (reset_n),
      .reg_write    (reg_write),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_rdata    (reg_rdata),
      .launch       (launch),
      .launch_preset(launch_preset),
      .launch_warm  (launch_warm),
      .track_en     (track_en),
      .preset       (preset),
      .found        (found),
      .code         (code),
      .track        (track),
      .locked       (locked),
      .search_done  (search_done),
      .search_fail  (search_fail),
      .lost_event   (lost_event),
      .limit_event  (limit_event),
      .window_done  (window_done),
      .window_error (window_error)
  );

endmodule
