`timescale 1ns/1ps

module sespa_model_tb;

  localparam real PERIOD = 200.0;
  localparam real PHASE = 97.0;
  localparam real GAP = 3.0;
  localparam real RECORD_STEP = 0.1;
  localparam real PI = 3.14159265358979323846;

  real vin;
  real vout;
  logic phi1;
  logic phi2;
  logic gain4;

  string test;
  string path;
  integer file;
  real record_time;
  real record_phi2;
  integer record_index;

  sespa_model model (.vin(vin), .phi1(phi1), .phi2(phi2), .gain4(gain4), .vout(vout));

  // one clock period; phi2 may be held longer, as in the settle bench
  task automatic period(input real hold);
    phi1 = 1'b1;
    #(PHASE) phi1 = 1'b0;
    #(GAP) phi2 = 1'b1;
    #(PHASE + hold) phi2 = 1'b0;
    #(GAP);
  endtask

  // phi2 in the record: a ramp through 0.5 at each edge, so that its 50 %
  // points fall on the edges themselves
  function automatic real phi2_level(input real now, input real rise, input real fall);
    real up, down;
    up = (now - rise) / (2.0 * RECORD_STEP) + 0.5;
    down = (fall - now) / (2.0 * RECORD_STEP) + 0.5;
    up = up < down ? up : down;
    return up < 0.0 ? 0.0 : (up > 1.0 ? 1.0 : up);
  endfunction

  // settle row: -0.8 V held on the load, then a +0.8 V sample held 1.1 us
  task automatic step_test(input real first_input, input real step_input, input real hold);
    integer count;
    real rise, fall;
    vin = first_input;
    repeat (3) period(0.0);
    vin = step_input;
    fork
      period(hold);
      // strobed, so that every update of the model at the same instant is in
      begin
        #(PHASE + GAP - 1.0);
        rise = $realtime + 1.0;
        fall = rise + PHASE + hold;
        for (count = 0; count * RECORD_STEP <= PHASE + hold + 2.0; count++) begin
          record_time = $realtime * 1.0e-9;
          record_phi2 = phi2_level($realtime, rise, fall);
          $fstrobe(file, "%.7e %.12e %.3f", record_time, vout, record_phi2);
          #(RECORD_STEP);
        end
      end
    join
  endtask

  // coherent sine record: the input runs whole cycles over the samples
  task automatic sine_test(input real amplitude, input integer cycles, input integer samples,
                           input integer warmup);
    integer index;
    real frequency;
    frequency = cycles / (samples * PERIOD);
    for (index = -warmup; index < samples; index++) begin
      phi1 = 1'b1;
      #(PHASE - 1.0);
      vin = amplitude * $sin(2.0 * PI * frequency * $realtime);
      #(1.0) phi1 = 1'b0;
      #(GAP) phi2 = 1'b1;
      #(PHASE - 1.0);
      record_index = index;
      if (index >= 0) $fstrobe(file, "%0d %.15e %.15e", record_index, vin, vout);
      #(1.0) phi2 = 1'b0;
      #(GAP);
    end
  endtask

  initial begin
    real first_input, step_input, hold, amplitude;
    integer cycles, samples, warmup;

    phi1 = 1'b0;
    phi2 = 1'b0;
    gain4 = 1'b1;
    vin = 0.0;
    if (!$value$plusargs("test=%s", test)) $fatal(1, "no +test=step or +test=sine");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    if (test == "step") begin
      if (!$value$plusargs("first=%f", first_input) || !$value$plusargs("step=%f", step_input)
          || !$value$plusargs("hold=%f", hold))
        $fatal(1, "the step test needs +first, +step (input, V) and +hold (ns)");
      $fdisplay(file, "time outd phi2p");
      step_test(first_input, step_input, hold);
    end else if (test == "sine") begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("samples=%d", samples) || !$value$plusargs("warmup=%d", warmup))
        $fatal(1, "the sine test needs +amplitude (input, V), +cycles, +samples and +warmup");
      $fdisplay(file, "sample input output");
      sine_test(amplitude, cycles, samples, warmup);
    end else begin
      $fatal(1, "unknown test %s", test);
    end

    $fclose(file);
    $finish;
  end

endmodule
