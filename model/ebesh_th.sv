`timescale 1ns / 1fs

module ebesh_th (
    input  real  vin,
    output real  vout,
    input  real  vcm,
    input  logic clk,
    input  real  ibias,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    input  real  vdd,
    input  real  vss
);

    // fine enough for the track time constant of a few ns, coarse in hold
    parameter real TRACK_STEP = 0.1;
    parameter real HOLD_STEP = 1.0;

    localparam int LEVELS = 5;
    localparam int CODES = 31;

    // fitted parameters, SI units as written by the fit
    real levels [0:LEVELS-1];
    real track_tau [0:LEVELS-1];
    real switch_ohm [0:LEVELS-1];
    real pedestal [0:LEVELS-1];
    real offsets [0:CODES-1];
    real cs;
    real track_loss;
    real hold_delay;
    real gain;
    // rising and falling steps
    real slew [0:1];
    real knee [0:1];
    real hold_tau [0:1];
    real tail [0:1];
    real tail_tau [0:1];

    bit loaded = 0;

    // state
    real plate = 0.0;
    real parked = 0.0;
    real target = 0.0;
    real rise_time = 0.0;
    real fall_time = 0.0;
    real vout_value = 0.0;

    assign vout = vout_value;

    function automatic int code();
        int magnitude;
        magnitude = {trim3, trim2, trim1, trim0};
        return trim4 ? -magnitude : magnitude;
    endfunction

    function automatic real offset();
        return offsets[code() + 15];
    endfunction

    // linear between the fitted levels, flat beyond them
    localparam int TAU = 0;
    localparam int PEDESTAL = 1;

    function automatic real table_value(input int which, input int k);
        return which == TAU ? track_tau[k] : pedestal[k];
    endfunction

    function automatic real between(input real x, input int which);
        int k;
        if (x <= levels[0]) return table_value(which, 0);
        for (k = 0; k < LEVELS - 1; k++)
            if (x <= levels[k+1])
                return table_value(which, k) + (table_value(which, k+1) - table_value(which, k))
                       * (x - levels[k]) / (levels[k+1] - levels[k]);
        return table_value(which, LEVELS - 1);
    endfunction

    // held value: v_hold = vcm + gain*(v - vcm) + pedestal(v) - pedestal(vcm) + offset(code)
    function automatic real held(input real sample);
        return vcm + gain * (sample - vcm) + between(sample, PEDESTAL) - between(vcm, PEDESTAL) + offset();
    endfunction

    // hold step from the parked level: a ramp at the slew rate to the knee, then the hold time constant,
    // with a slow tail on top
    function automatic real hold_curve(input real elapsed);
        real distance, aim, corner, ramp, t, settle;
        int way;
        t = elapsed * 1e-9;
        distance = target - parked;
        way = distance >= 0 ? 0 : 1;
        aim = target + tail[way] * distance;
        corner = aim + knee[way] * distance;
        ramp = (corner > parked ? corner - parked : parked - corner) / slew[way];
        if (t < ramp)
            settle = parked + (corner - parked) * t / ramp;
        else
            settle = aim + (corner - aim) * $exp(-(t - ramp) / hold_tau[way]);
        return settle + tail[way] * distance * ($exp(-t / tail_tau[way]) - 1.0);
    endfunction

    // parameter file
    real values [0:CODES-1];

    task automatic check_count(input string name, input int count, input int wanted);
        if (count != wanted)
            $fatal(1, "ebesh_th: parameter %0s has %0d values, expected %0d", name, count, wanted);
    endtask

    task automatic read_values(input int fd, input string name, input int count);
        int k;
        real value;
        for (k = 0; k < count; k++) begin
            if ($fscanf(fd, "%f", value) != 1)
                $fatal(1, "ebesh_th: parameter %0s lacks value %0d", name, k + 1);
            values[k] = value;
        end
    endtask

    initial begin : load
        string path, name, rest;
        int fd, count, k, seen;
        if (!$value$plusargs("ebesh_params=%s", path))
            $fatal(1, "ebesh_th: no +ebesh_params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ebesh_th: can't open %0s", path);

        seen = 0;
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
                continue;
            end
            if ($fscanf(fd, "%d", count) != 1)
                $fatal(1, "ebesh_th: parameter %0s has no count", name);
            if (count < 1 || count > CODES)
                $fatal(1, "ebesh_th: parameter %0s has a count of %0d", name, count);
            read_values(fd, name, count);
            if (name == "levels") begin check_count(name, count, LEVELS); for (k = 0; k < LEVELS; k++) levels[k] = values[k]; seen |= 1 << 0; end
            else if (name == "track_tau") begin check_count(name, count, LEVELS); for (k = 0; k < LEVELS; k++) track_tau[k] = values[k]; seen |= 1 << 1; end
            else if (name == "switch_ohm") begin check_count(name, count, LEVELS); for (k = 0; k < LEVELS; k++) switch_ohm[k] = values[k]; seen |= 1 << 2; end
            else if (name == "pedestal") begin check_count(name, count, LEVELS); for (k = 0; k < LEVELS; k++) pedestal[k] = values[k]; seen |= 1 << 3; end
            else if (name == "offsets") begin check_count(name, count, CODES); for (k = 0; k < CODES; k++) offsets[k] = values[k]; seen |= 1 << 4; end
            else if (name == "cs") begin check_count(name, count, 1); cs = values[0]; seen |= 1 << 5; end
            else if (name == "track_loss") begin check_count(name, count, 1); track_loss = values[0]; seen |= 1 << 6; end
            else if (name == "hold_delay") begin check_count(name, count, 1); hold_delay = values[0]; seen |= 1 << 7; end
            else if (name == "gain") begin check_count(name, count, 1); gain = values[0]; seen |= 1 << 8; end
            else if (name == "slew") begin check_count(name, count, 2); for (k = 0; k < 2; k++) slew[k] = values[k]; seen |= 1 << 9; end
            else if (name == "knee") begin check_count(name, count, 2); for (k = 0; k < 2; k++) knee[k] = values[k]; seen |= 1 << 13; end
            else if (name == "hold_tau") begin check_count(name, count, 2); for (k = 0; k < 2; k++) hold_tau[k] = values[k]; seen |= 1 << 10; end
            else if (name == "tail") begin check_count(name, count, 2); for (k = 0; k < 2; k++) tail[k] = values[k]; seen |= 1 << 11; end
            else if (name == "tail_tau") begin check_count(name, count, 2); for (k = 0; k < 2; k++) tail_tau[k] = values[k]; seen |= 1 << 12; end
            else $fatal(1, "ebesh_th: unknown parameter %0s", name);
        end
        $fclose(fd);
        if (seen != (1 << 14) - 1)
            $fatal(1, "ebesh_th: %0s lacks parameters (found mask %0h)", path, seen);
        for (k = 0; k < LEVELS; k++)
            if (!(track_tau[k] > 0) || (k > 0 && !(levels[k] > levels[k-1])))
                $fatal(1, "ebesh_th: levels must rise and track_tau be positive");
        for (k = 0; k < 2; k++)
            if (!(slew[k] > 0 && hold_tau[k] > 0 && tail_tau[k] > 0))
                $fatal(1, "ebesh_th: slew, hold_tau and tail_tau must be positive");
        if (!(gain > 0))
            $fatal(1, "ebesh_th: gain must be positive");

        plate = vcm;
        parked = vcm + offset();
        vout_value = parked;
        loaded = 1;
    end

    // edges
    always @(posedge clk) rise_time = $realtime;

    always @(negedge clk) begin
        fall_time = $realtime;
        if (loaded) begin
            parked = vcm + offset();
            target = held(plate);
        end
    end

    // v(n) = alpha*v(n-1) + (1 - alpha)*vin over each step, alpha = exp(-step/tau(vin))
    always begin
        if (!loaded || clk !== 1'b0) begin
            #(TRACK_STEP);
            if (loaded && clk === 1'b1) begin
                parked = vcm + offset();
                vout_value = parked;
                if ($realtime >= rise_time + track_loss * 1e9)
                    plate = $exp(-TRACK_STEP * 1e-9 / between(vin, TAU)) * (plate - vin) + vin;
            end
        end else begin
            #(HOLD_STEP);
            if (clk === 1'b0) begin
                if ($realtime < fall_time + hold_delay * 1e9)
                    vout_value = parked;
                else
                    vout_value = hold_curve($realtime - fall_time - hold_delay * 1e9);
                // flipped, so the input plate follows the output
                plate = vout_value;
            end
        end
    end

endmodule
