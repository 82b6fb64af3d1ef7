// ----------------------------------------------------------------------------
// hunvox_model.sv    Real-number model of both biquads and the rectifier
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module hunvox_model;

  // ----------------------------------------------------------------------------
  // Parameters measured by the block benches
  // ----------------------------------------------------------------------------

  // inverse OTA transfer curve: differential input on even output steps
  real    curve_low, curve_high;
  integer curve_count;
  real    curve [];

  // per slot k and biquad b at index 2 k + b - 1, ratios to the integrator
  real c_int   [0:7];
  real u       [0:7];
  real a       [0:7];
  real f       [0:7];
  real j       [0:7];
  real error_d [0:7];
  real error_b [0:7];

  // input offsets of ota a, b, c, d
  real offset [0:3];

  // sampled noise, an estimate: kT/C of every switched capacitor and the
  // OTA's share of it from .noise
  real    temperature_k;
  integer ktc_on;
  real    ota_share;
  integer seed;

  // share of an integration's charge that its phase leaves untransferred
  real settle;

  // state of each slot: volts across D1, B1, D2, B2
  real w1 [0:3];
  real w2 [0:3];
  real w3 [0:3];
  real w4 [0:3];

  localparam real BOLTZMANN = 1.380649e-23;

  // ----------------------------------------------------------------------------
  // OTA
  // ----------------------------------------------------------------------------

  // differential input that puts the output at y
  function automatic real ota_input(input real y);
    real position;
    integer i;
    if (y <= curve_low) return curve[0];
    if (y >= curve_high) return curve[curve_count - 1];
    position = (y - curve_low) / (curve_high - curve_low) * (curve_count - 1);
    i = $rtoi(position);
    if (i > curve_count - 2) i = curve_count - 2;
    return curve[i] + (curve[i + 1] - curve[i]) * (position - i);
  endfunction

  // Output y of an OTA in its integrator, from charge conservation at the
  // summing node: y = c + load e with e = -(g(y) + offset). A clipped OTA
  // stays at the end of its curve while e takes up the charge.
  function automatic real ota_output(input real c, input real load, input real vos);
    real y, low, high, middle;
    integer k;
    y = c;
    for (k = 0; k < 4; k++)
      y = c - load * (ota_input(y) + vos);
    if (y > curve_low && y < curve_high &&
        ((y + load * (ota_input(y) + vos) - c) ** 2) < 1e-24)
      return y;

    // clipped or steep: bisection on the rising y + load (g(y) + offset) - c
    low = curve_low;
    high = curve_high;
    if (low + load * (ota_input(low) + vos) - c >= 0) return low;
    if (high + load * (ota_input(high) + vos) - c <= 0) return high;
    for (k = 0; k < 60; k++) begin
      middle = 0.5 * (low + high);
      if (middle + load * (ota_input(middle) + vos) - c > 0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // output of an OTA holding its integrator's voltage w, nothing else attached
  function automatic real held(input real w, input real vos);
    return ota_output(w, 1.0, vos);
  endfunction

  // ----------------------------------------------------------------------------
  // Sampled noise
  // ----------------------------------------------------------------------------

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Differential kT/C of switched capacitors of total ratio k on an
  // integrator of c_pf, sampled and emptied once a period on both sides,
  // plus the OTA's share
  function automatic real sampled_noise(input real k, input real c_pf);
    real variance, switch_part, ota_part;
    if (!ktc_on && ota_share == 0.0) return 0.0;
    variance = 4.0 * BOLTZMANN * temperature_k * k / (c_pf * 1e-12);
    switch_part = gaussian();
    ota_part = gaussian();
    return $sqrt(variance) * (ktc_on ? switch_part : 0.0) + $sqrt(ota_share * variance) * ota_part;
  endfunction

  // ----------------------------------------------------------------------------
  // Equation 1a, one slot period
  // ----------------------------------------------------------------------------

  // Biquad 1 integrates U on D in p1 and A, J, F on B in p2. Biquad 2
  // integrates A, J, F on B in p1, with J from ota b's output held from the
  // slot's previous period, and U on D in p2. Each integrator:
  //   (1 + F) w_new = w_old + error + noise - sum k x + (sum k) e
  // where x is each input plate's voltage seen from the summing node, so
  // that the ideal case is y1 -= U y2 and (1 + F) y2 += A y1 + J x. The
  // phase ends short of the new state by the share settle.
  task automatic serve(input integer slot, input real x,
                       output real y1, output real y2, output real y3, output real y4);
    integer first, second;
    real c, load, e, y1_held, y2_held, y3_held, y4_held;
    first  = 2 * slot;
    second = 2 * slot + 1;

    y2_held = held(w2[slot], offset[1]);
    y3_held = held(w3[slot], offset[2]);

    // biquad 2, p1: ota d
    c = (w4[slot] + error_b[second] + sampled_noise(a[second] + j[second] + f[second], c_int[second])
         + a[second] * y3_held + j[second] * y2_held) / (1.0 + f[second]);
    load = 1.0 + (a[second] + j[second]) / (1.0 + f[second]);
    y4 = ota_output(c, load, offset[3]);
    e = (y4 - c) / load;
    w4[slot] = y4 - e - settle * (y4 - e - w4[slot]);

    // biquad 2, p2: ota c
    y4_held = held(w4[slot], offset[3]);
    c = w3[slot] + error_d[second] + sampled_noise(u[second], c_int[second]) - u[second] * y4_held;
    load = 1.0 + u[second];
    y3 = ota_output(c, load, offset[2]);
    e = (y3 - c) / load;
    w3[slot] = y3 - e - settle * (y3 - e - w3[slot]);

    // biquad 1, p1: ota a
    c = w1[slot] + error_d[first] + sampled_noise(u[first], c_int[first]) - u[first] * y2_held;
    load = 1.0 + u[first];
    y1 = ota_output(c, load, offset[0]);
    e = (y1 - c) / load;
    w1[slot] = y1 - e - settle * (y1 - e - w1[slot]);

    // biquad 1, p2: ota b
    y1_held = held(w1[slot], offset[0]);
    c = (w2[slot] + error_b[first] + sampled_noise(a[first] + j[first] + f[first], c_int[first])
         + a[first] * y1_held + j[first] * x) / (1.0 + f[first]);
    load = 1.0 + (a[first] + j[first]) / (1.0 + f[first]);
    y2 = ota_output(c, load, offset[1]);
    e = (y2 - c) / load;
    w2[slot] = y2 - e - settle * (y2 - e - w2[slot]);

    y1 = y1_held;
    y4 = y4_held;
  endtask

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  task automatic fail(input [8*128:1] message);
    $display("ERROR: %0s", message);
    $finish(1);
  endtask

  task automatic read_params(input [8*512:1] path);
    integer fd, count, k, slot, biquad, index, s, character;
    reg [8*16:1] word;
    reg [8*512:1] line;
    real value [0:8];
    integer have_curve, have_slots, have_offset, have_noise, have_settle;
    have_settle = 0;
    have_curve = 0;
    have_slots = 0;
    have_offset = 0;
    have_noise = 0;
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open the parameter file");
    while (!$feof(fd)) begin
      // a line opened by '#' is a comment
      character = $fgetc(fd);
      while (character == " " || character == "\t" || character == "\n" || character == "\r")
        character = $fgetc(fd);
      if (character == -1) break;
      if (character == "#") begin
        count = $fgets(line, fd);
        continue;
      end
      count = $ungetc(character, fd);

      word = "";
      count = $fscanf(fd, "%s", word);
      if (count != 1) break;
      if (word == "curve") begin
        if ($fscanf(fd, "%f %f %d", curve_low, curve_high, curve_count) != 3) fail("curve line");
        if (curve_count < 2 || curve_high <= curve_low) fail("curve range");
        curve = new[curve_count];
        for (k = 0; k < curve_count; k++) begin
          if ($fscanf(fd, "%f", value[0]) != 1) fail("curve table");
          curve[k] = value[0];
        end
        have_curve = 1;
      end else if (word == "slot") begin
        if ($fscanf(fd, "%d %d %f %f %f %f %f %f %f", slot, biquad, value[0], value[1], value[2],
                    value[3], value[4], value[5], value[6]) != 9) fail("slot line");
        if (slot < 0 || slot > 3 || biquad < 1 || biquad > 2) fail("slot number");
        index = 2 * slot + biquad - 1;
        c_int[index]   = value[0];
        u[index]       = value[1];
        a[index]       = value[2];
        f[index]       = value[3];
        j[index]       = value[4];
        error_d[index] = value[5];
        error_b[index] = value[6];
        have_slots = have_slots + 1;
      end else if (word == "offset") begin
        if ($fscanf(fd, "%f %f %f %f", offset[0], offset[1], offset[2], offset[3]) != 4) fail("offset line");
        have_offset = 1;
      end else if (word == "noise") begin
        if ($fscanf(fd, "%f %d %f %d", temperature_k, ktc_on, ota_share, seed) != 4) fail("noise line");
        have_noise = 1;
      end else if (word == "settle") begin
        if ($fscanf(fd, "%f", settle) != 1 || settle < 0.0 || settle >= 1.0) fail("settle line");
        have_settle = 1;
      end else if (word == "state") begin
        if ($fscanf(fd, "%d %f %f %f %f", slot, value[0], value[1], value[2], value[3]) != 5) fail("state line");
        if (slot < 0 || slot > 3) fail("state slot");
        w1[slot] = value[0];
        w2[slot] = value[1];
        w3[slot] = value[2];
        w4[slot] = value[3];
      end else begin
        fail("unknown keyword in the parameter file");
      end
    end
    $fclose(fd);
    if (!have_curve || have_slots != 8 || !have_offset || !have_noise || !have_settle)
      fail("the parameter file lacks a curve, eight slot lines, the offsets, the noise or the settling");
  endtask

  // ----------------------------------------------------------------------------
  // Full-wave rectifier
  // ----------------------------------------------------------------------------

  // ota d's output as the sign stage holds it into the next period
  real rectifier_held = 0.0;

  // Gives the sample of the period before, the sign decided on that same
  // output, and holds y4 for the next period
  task automatic rectify(input real y4, output real rect);
    rect = rectifier_held < 0.0 ? -rectifier_held : rectifier_held;
    rectifier_held = y4;
  endtask

  // ----------------------------------------------------------------------------
  // Clear
  // ----------------------------------------------------------------------------

  // every slot's B and D emptied, as clear does on the chip
  task automatic clear_state();
    integer slot;
    for (slot = 0; slot < 4; slot++) begin
      w1[slot] = 0.0;
      w2[slot] = 0.0;
      w3[slot] = 0.0;
      w4[slot] = 0.0;
    end
  endtask

endmodule
