`timescale 1ns / 1ps

module tislew_model_drive #(
    parameter real VDD             = 3.3,
    parameter real SLEW_RISE       = 1.0,
    parameter real SLEW_FALL       = 1.0,
    parameter real THRESHOLD_RISE  = 0.3,
    parameter real THRESHOLD_FALL  = 0.3,
    parameter real BOOST_RISE      = 20.0,
    parameter real BOOST_FALL      = 20.0,
    parameter real CAP_RISE        = 8.0,
    parameter real CAP_FALL        = 8.0,
    parameter real TAU_US          = 0.1,
    parameter real LSB_MV          = 1.2,
    parameter real OFFSET_MV       = 0.0,
    parameter real IQ_UA           = 22.0,
    parameter real LINE_R          = 5e3,
    parameter real LINE_C          = 150e-12,
    parameter real STEP_NS         = 1.0,
    parameter real EDGE_NS         = 10.0,
    parameter real SAMPLE_NS       = 10.0
);

  real vin, vnear, vfar, iq;
  logic [4:0] code = 5'd16;
  logic srch = 1'b0, open = 1'b0, cmp;

  tislew_model #(
      .VDD(VDD), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL),
      .THRESHOLD_RISE(THRESHOLD_RISE), .THRESHOLD_FALL(THRESHOLD_FALL),
      .BOOST_RISE(BOOST_RISE), .BOOST_FALL(BOOST_FALL), .CAP_RISE(CAP_RISE), .CAP_FALL(CAP_FALL),
      .TAU_US(TAU_US), .LSB_MV(LSB_MV), .OFFSET_MV(OFFSET_MV), .IQ_UA(IQ_UA),
      .LINE_R(LINE_R), .LINE_C(LINE_C), .STEP_NS(STEP_NS)
  ) model (.*);

  // stimulus: lines "time_ns level_v"; IN ramps to each level over EDGE_NS
  string stimulus_file, trace_file;
  int stimulus, trace, count;
  real t_next, v_next, v_from, t_end;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("trace=%s", trace_file))
      $fatal(1, "usage: +stimulus=FILE +trace=FILE");
    stimulus = $fopen(stimulus_file, "r");
    trace = $fopen(trace_file, "w");
    if (stimulus == 0 || trace == 0) $fatal(1, "cannot open %s or %s", stimulus_file, trace_file);

    count = $fscanf(stimulus, "%f %f\n", t_next, v_next);
    if (count != 2) $fatal(1, "empty stimulus");
    vin = v_next;
    while ($fscanf(stimulus, "%f %f\n", t_next, v_next) == 2) begin
      #(t_next - $realtime);
      v_from = vin;
      for (int k = 1; k <= 10; k++) begin
        #(EDGE_NS / 10.0);
        vin = v_from + (v_next - v_from) * k / 10.0;
      end
    end
    $fclose(stimulus);
    t_end = $realtime;
  end

  // the last stimulus line is the end of the run
  always #(SAMPLE_NS) begin
    $fdisplay(trace, "%.3f %.6f %.6f %.6f", $realtime, vin, vnear, vfar);
    if (t_end > 0.0 && $realtime >= t_end) begin
      $fclose(trace);
      $finish;
    end
  end

endmodule
