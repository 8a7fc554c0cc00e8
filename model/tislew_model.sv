`timescale 1ns / 1ps

module tislew_model #(
    parameter real VDD             = 3.3,
    parameter real VMID            = VDD / 2.0,
    parameter real SLEW_RISE       = 1.0,    // V/us, unboosted follower
    parameter real SLEW_FALL       = 1.0,    // V/us, unboosted follower
    parameter real THRESHOLD_RISE  = 0.3,    // V of IN-OUT gap where the boost starts
    parameter real THRESHOLD_FALL  = 0.3,
    parameter real BOOST_RISE      = 20.0,   // V/us of extra slew per V of gap beyond it
    parameter real BOOST_FALL      = 20.0,
    parameter real CAP_RISE        = 8.0,    // V/us, largest extra slew
    parameter real CAP_FALL        = 8.0,
    parameter real TAU_US          = 0.1,    // small-signal settling
    parameter real BALANCE         = 16.0,   // code of the balanced DAC
    parameter real LSB_MV          = 1.2,
    parameter real OFFSET_MV       = 0.0,    // untrimmed offset at the balance code
    parameter real IQ_UA           = 22.0,
    parameter real OPEN_RATE       = 0.015,  // V/us per mV of offset, open loop
    parameter real LINE_R          = 5e3,    // ohm in total, five sections
    parameter real LINE_C          = 150e-12,
    parameter real STEP_NS         = 1.0
) (
    input  real        vin,
    input  logic [4:0] code,
    input  logic       srch,
    input  logic       open,
    output real        vnear,
    output real        vfar,
    output real        iq,
    output logic       cmp
);

  localparam int SECTIONS = 5;
  localparam real DT_US = STEP_NS * 1e-3;
  localparam real DT_S  = STEP_NS * 1e-9;
  localparam real R_SECTION = LINE_R / SECTIONS;
  localparam real C_SECTION = LINE_C / SECTIONS;
  // explicit steps must stay well under one section's RC, or the line rings and diverges
  localparam int  SUBSTEPS  = 1 + $rtoi(4.0 * DT_S / (R_SECTION * C_SECTION));
  localparam real DT_LINE   = DT_S / SUBSTEPS;

  real line[SECTIONS];
  real offset, target, gap, slew, rate, current;
  logic searching, comparing;

  function automatic real clip(input real x, input real low, input real high);
    return (x < low) ? low : ((x > high) ? high : x);
  endfunction

  function automatic real boost(input real g);
    return (g > 0.0) ? clip(BOOST_RISE * (g - THRESHOLD_RISE), 0.0, CAP_RISE)
                     : clip(BOOST_FALL * (-g - THRESHOLD_FALL), 0.0, CAP_FALL);
  endfunction

  initial begin
    vnear = VMID;
    for (int k = 0; k < SECTIONS; k++) line[k] = VMID;
    vfar = VMID;
    iq = IQ_UA;
    cmp = 1'b0;
  end

  always #(STEP_NS) begin
    // an unknown mode line counts as low, so that an X before reset cannot poison the reals
    searching = (srch === 1'b1);
    comparing = searching && (open === 1'b1);

    // offset against code; the search element takes half an LSB off, so the search rounds
    offset = 1e-3 * (OFFSET_MV + (code - BALANCE) * LSB_MV - (searching ? LSB_MV / 2.0 : 0.0));

    // follower: first-order settling under a slew limit that the boost raises with the gap
    if (comparing) begin
      rate = clip(OPEN_RATE * 1e3 * offset, -SLEW_FALL, SLEW_RISE);
    end else begin
      target = (searching ? VMID : vin) + offset;
      gap = target - vnear;
      slew = (gap > 0.0) ? SLEW_RISE : SLEW_FALL;
      if (!searching) slew += boost(gap);
      rate = clip(gap / TAU_US, -slew, slew);
    end
    vnear = clip(vnear + rate * DT_US, 0.0, VDD);

    // five-section line
    repeat (SUBSTEPS) begin
      for (int k = 0; k < SECTIONS; k++) begin
        current = ((k == 0 ? vnear : line[k-1]) - line[k]) / R_SECTION;
        if (k < SECTIONS - 1) current -= (line[k] - line[k+1]) / R_SECTION;
        line[k] += current * DT_LINE / C_SECTION;
      end
    end
    vfar = line[SECTIONS-1];

    cmp = searching && (vnear > VMID);
  end

endmodule
