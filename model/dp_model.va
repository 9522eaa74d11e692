// phase-domain model of the weighting array and limiter for one phase code
`include "disciplines.vams"
`include "constants.vams"

module dp_model(out);
    output out;
    electrical out;

    // differential sum phasors, fundamental and third harmonic, in volts
    // The I cell's phasors are referred to the I tap and taken with the Q cell at zero, the Q cell's to the Q tap
    // with the I cell at zero, so each carries the other's rest output once and the rest is taken off the sum.
    parameter real i1_re = 0;
    parameter real i1_im = 0;
    parameter real i3_re = 0;
    parameter real i3_im = 0;
    parameter real q1_re = 0;
    parameter real q1_im = 0;
    parameter real q3_re = 0;
    parameter real q3_im = 0;
    parameter real rest1_re = 0;
    parameter real rest1_im = 0;
    parameter real rest3_re = 0;
    parameter real rest3_im = 0;

    // Q tap lag beyond 90 deg, and the limiter's delay after the sum's rising crossing
    parameter real skew_deg = 0 from (-90:90);
    parameter real limiter_deg = 0;

    parameter integer points = 720 from [16:inf);

    real a1_re, a1_im, a3_re, a3_im;
    real lag, theta, step, previous, value, low, high, middle, guess, best, crossing, distance, delay;
    integer k, n;

    analog begin
        // Q delayed by 90 deg plus the skew: its h-th harmonic turns by h times the lag
        lag = `M_PI / 2 + skew_deg * `M_PI / 180;
        a1_re = i1_re + q1_re * cos(lag) + q1_im * sin(lag) - rest1_re;
        a1_im = i1_im + q1_im * cos(lag) - q1_re * sin(lag) - rest1_im;
        a3_re = i3_re + q3_re * cos(3 * lag) + q3_im * sin(3 * lag) - rest3_re;
        a3_im = i3_im + q3_im * cos(3 * lag) - q3_re * sin(3 * lag) - rest3_im;

        // sum(theta) = re(a1 exp(j theta)) + re(a3 exp(3 j theta)), theta the I tap's phase from its peak
        // The fundamental alone rises through zero where theta = -pi/2 - arg(a1).
        guess = -`M_PI / 2 - atan2(a1_im, a1_re);

        // rising crossings on a grid, the one nearest the fundamental's kept, then bisection
        step = 2 * `M_PI / points;
        best = 1e9;
        crossing = guess;
        theta = 0;
        previous = a1_re * cos(theta) - a1_im * sin(theta) + a3_re * cos(3 * theta) - a3_im * sin(3 * theta);
        for (k = 1; k <= points; k = k + 1) begin
            theta = k * step;
            value = a1_re * cos(theta) - a1_im * sin(theta) + a3_re * cos(3 * theta) - a3_im * sin(3 * theta);
            if (previous < 0 && value >= 0) begin
                low = theta - step;
                high = theta;
                for (n = 0; n < 40; n = n + 1) begin
                    middle = (low + high) / 2;
                    if (a1_re * cos(middle) - a1_im * sin(middle)
                        + a3_re * cos(3 * middle) - a3_im * sin(3 * middle) < 0)
                        low = middle;
                    else
                        high = middle;
                end
                distance = abs(atan2(sin(low - guess), cos(low - guess)));
                if (distance < best) begin
                    best = distance;
                    crossing = (low + high) / 2;
                end
            end
            previous = value;
        end

        // delay after the I tap's rising crossing at theta = -pi/2, in [0, 360)
        delay = (crossing + `M_PI / 2) * 180 / `M_PI + limiter_deg;
        delay = delay - 360 * floor(delay / 360);
        V(out) <+ delay;
    end
endmodule
