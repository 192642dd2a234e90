// Parameter file access and the settling arithmetic shared by the stage models.
`timescale 1ns / 1ps
package eldra_model_pkg;

  // PARAMETER FILE
  // One "name value" pair a line, written by model/extract.py for the corner being judged.
  // A missing name stops the run, so no stage falls back on a default.
  function automatic real parameter_value(input string path, input string name);
    integer file, count;
    string  key;
    real    value;
    logic   found;
    found = 1'b0;
    parameter_value = 0.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        parameter_value = value;
        found = 1'b1;
      end
    end
    $fclose(file);
    if (!found) $fatal(1, "model parameters: %s has no %s", path, name);
  endfunction

  function automatic string parameter_path();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    return path;
  endfunction

  // SETTLING
  // Output after time t of an amplification that starts at v0 and settles to vf: slewing at
  // slew_rate while the error exceeds slew_rate/wt, then the closed-loop second-order
  // response (wn, zeta) from the value and slope at the end of slewing.
  function automatic real settle(input real v0, input real vf, input real t, input real slew_rate,
                                 input real wt, input real wn, input real zeta);
    real error, slope, direction, t_slew, linear_limit, a, b, wd, s1, s2, c1, c2;
    error = vf - v0;
    direction = (error >= 0.0) ? 1.0 : -1.0;
    linear_limit = slew_rate / wt;
    slope = 0.0;
    if (error * direction > linear_limit) begin
      t_slew = (error * direction - linear_limit) / slew_rate;
      if (t <= t_slew) return v0 + direction * slew_rate * t;
      t = t - t_slew;
      error = direction * linear_limit;
      slope = -direction * slew_rate;  // d(error)/dt
    end

    if (zeta < 0.999) begin
      wd = wn * $sqrt(1.0 - zeta * zeta);
      a = error;
      b = (slope + zeta * wn * error) / wd;
      return vf - $exp(-zeta * wn * t) * (a * $cos(wd * t) + b * $sin(wd * t));
    end else if (zeta <= 1.001) begin
      return vf - $exp(-wn * t) * (error + (slope + wn * error) * t);
    end else begin
      s1 = -wn * (zeta - $sqrt(zeta * zeta - 1.0));
      s2 = -wn * (zeta + $sqrt(zeta * zeta - 1.0));
      c2 = (slope - s1 * error) / (s2 - s1);
      c1 = error - c2;
      return vf - (c1 * $exp(s1 * t) + c2 * $exp(s2 * t));
    end
  endfunction

endpackage
