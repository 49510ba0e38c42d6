// flowcal_adc stage model

`timescale 1ns / 1ps

module flowcal_stage (
  input  logic        clk,
  input  logic        pd,
  input  logic [11:0] word,
  input  real         vin,
  input  real         vref,
  output logic        hi,
  output logic        lo
);

  // Name the word bits
  localparam int TRK_A  = 0;
  localparam int CAL_IN = 1;
  localparam int LVL_P  = 2;
  localparam int LVL_N  = 3;
  localparam int AMP    = 4;
  localparam int BANK   = 5;
  localparam int RES    = 6;
  localparam int C1ONLY = 7;
  localparam int FORCE  = 8;
  localparam int FPOS   = 9;
  localparam int FNEG   = 10;
  localparam int SELVIN = 11;

  // Bank capacitors per side, farads
  real c1 [2] = '{500.0e-15, 500.0e-15};
  real c2 [2] = '{500.0e-15, 500.0e-15};
  real cp [2] = '{150.0e-15, 150.0e-15};

  // OTA in each bank's amplifying network
  real ota_gain [2]   = '{3000.0, 3000.0};
  real ota_offset [2] = '{0.0, 0.0};
  real swing          = 0.6;

  // Relative errors of the DAC levels against the pin reference
  real dac_error_neg [2] = '{0.0, 0.0};
  real dac_error_pos [2] = '{0.0, 0.0};

  // Comparator threshold offsets, volts
  real offset_hi = 0.0;
  real offset_lo = 0.0;

  // Sampled noise, rms volts, differential. noise_amp covers a residue as the other bank
  // holds it (OTA and switches), noise_sample a tracked input or a held level.
  real noise_sample [2] = '{0.0, 0.0};
  real noise_amp [2]    = '{0.0, 0.0};
  int  seed             = 1;

  // Stage state, readable by benches
  real sample [2]    = '{0.0, 0.0};
  bit  sample_c1 [2] = '{1'b0, 1'b0};
  real residue       = 0.0;
  int  code_used     = 0;
  logic [11:0] cycle_word = '0;
  bit  upset = 1'b0;

  // Set the parameters
  task automatic set_bank(input int b, input real c1_f, input real c2_f, input real cp_f,
                          input real gain, input real offset);
    c1[b]         = c1_f;
    c2[b]         = c2_f;
    cp[b]         = cp_f;
    ota_gain[b]   = gain;
    ota_offset[b] = offset;
  endtask

  task automatic set_dac(input int b, input real error_neg, input real error_pos);
    dac_error_neg[b] = error_neg;
    dac_error_pos[b] = error_pos;
  endtask

  task automatic set_comparators(input real hi_offset, input real lo_offset);
    offset_hi = hi_offset;
    offset_lo = lo_offset;
  endtask

  task automatic set_noise(input real sample_rms, input real amp_rms, input int noise_seed);
    noise_sample = '{sample_rms, sample_rms};
    noise_amp    = '{amp_rms, amp_rms};
    seed         = noise_seed;
  endtask

  // Read one parameter from the command line, failing when it is missing
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "flowcal_stage: missing +%s", name);
    return value;
  endfunction

  // Load every parameter from the command line
  task automatic load_plusargs();
    for (int b = 0; b < 2; b++) begin
      string bank;
      bank = b ? "b" : "a";
      set_bank(b, required({"c1_", bank}), required({"c2_", bank}), required({"cp_", bank}),
               required({"gain_", bank}), required({"offset_", bank}));
      set_dac(b, required({"dac_neg_", bank}), required({"dac_pos_", bank}));
      noise_sample[b] = required({"noise_sample_", bank});
      noise_amp[b]    = required({"noise_amp_", bank});
    end
    set_comparators(required("offset_hi"), required("offset_lo"));
    seed = $rtoi(required("seed"));
  endtask

  // Derive the bank's closed-loop figures
  function automatic real beta(input int b);
    return c1[b] / (c1[b] + c2[b] + cp[b]);
  endfunction

  function automatic real alpha(input int b);
    return 1.0 / (1.0 + 1.0 / (ota_gain[b] * beta(b)));
  endfunction

  function automatic real gain_of(input int b);
    return (1.0 + c2[b] / c1[b]) * alpha(b);
  endfunction

  function automatic real step_neg(input int b);
    return c2[b] / c1[b] * alpha(b) * (1.0 + dac_error_neg[b]);
  endfunction

  function automatic real step_pos(input int b);
    return c2[b] / c1[b] * alpha(b) * (1.0 + dac_error_pos[b]);
  endfunction

  function automatic real residue_offset(input int b);
    return ota_offset[b] / beta(b) * alpha(b);
  endfunction

  // Draw a normal value of the given rms
  function automatic real normal(input real rms);
    if (rms <= 0.0)
      return 0.0;
    return $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6 * rms;
  endfunction

  function automatic real dac_level(input int b, input int code);
    if (code > 0)
      return vref * (1.0 + dac_error_pos[b]);
    else if (code < 0)
      return -vref * (1.0 + dac_error_neg[b]);
    return 0.0;
  endfunction

  // Amplify bank b's charge with the DAC code on C2
  function automatic real amplify(input int b, input int code);
    real charge, out;
    if (sample_c1[b])
      charge = sample[b];
    else
      charge = (1.0 + c2[b] / c1[b]) * sample[b];
    out = alpha(b) * (charge - c2[b] / c1[b] * dac_level(b, code)) + residue_offset(b)
          + normal(noise_amp[b]);
    if (out > swing)
      out = swing;
    if (out < -swing)
      out = -swing;
    return out;
  endfunction

  // Take the word of this cycle while the phase 1 latch is closed
  always @(negedge clk)
    cycle_word = word;

  // Lose the stored charge on any power-down
  always @(posedge pd)
    upset = 1'b1;

  // End the cycle at the rising edge
  always @(posedge clk) begin
    int  b, code;
    real level, signal;
    logic [11:0] w;
    w = cycle_word;
    b = w[BANK];

    if (upset || pd) begin
      // A collapsed bias leaves nonsense in every capacitor and latch
      sample[0] = 0.31;
      sample[1] = -0.27;
      residue = 0.29;
      hi <= #0.5 $random(seed) & 1;
      lo <= #0.5 1'b0;
      upset = pd;
    end else begin
      if (w[AMP]) begin
        if (w[FORCE])
          code = w[FPOS] ? 1 : (w[FNEG] ? -1 : 0);
        else
          code = hi ? 1 : (lo ? -1 : 0);
        code_used = code;
        residue = amplify(b, code);
        if (w[RES]) begin
          sample[1-b] = residue;
          sample_c1[1-b] = w[C1ONLY];
        end
      end else begin
        residue = 0.0;
      end

      if (w[TRK_A]) begin
        sample[0] = vin + normal(noise_sample[0]);
        sample_c1[0] = 1'b0;
      end

      // Hold the pin reference on C1 alone, C2 at vcm
      if (w[CAL_IN]) begin
        level = w[LVL_P] ? vref : (w[LVL_N] ? -vref : 0.0);
        sample[b] = level + normal(noise_sample[b]);
        sample_c1[b] = 1'b1;
      end

      signal = w[SELVIN] ? vin : residue;
      hi <= #0.5 (signal > vref / 4.0 + offset_hi);
      lo <= #0.5 (signal < -vref / 4.0 + offset_lo);
    end
  end

endmodule
