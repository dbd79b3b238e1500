// Derating thermometer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module derating_thermometer(vdd, vss, en, pd, trim5, trim4, trim3, trim2, trim1, trim0, vtemp);
    inout vdd, vss, en, pd, trim5, trim4, trim3, trim2, trim1, trim0, vtemp;
    electrical vdd, vss, en, pd, trim5, trim4, trim3, trim2, trim1, trim0, vtemp;
    electrical settled;

    // Defaults are the fit at the typical corner by the model bench at commit ee052a8, with the npn array and the
    // error amplifier pair extracted and the other leaves schematic. Temperature coefficients are taken about
    // temp_fit and the supply sensitivity about vdd_fit.

    // Characterisation point
    parameter real temp_fit = 27.0;
    parameter real vdd_fit = 3.3 from (0:inf);

    // npn pair, Q2 area_ratio times Q1
    parameter real area_ratio = 8.0 from (1:inf);
    parameter real emission = 1.02355 from (0:inf);
    parameter real emission_tc = 1.66093e-4;

    // Substrate leakage of Q2, as a share of its current at leakage_temp
    parameter real leakage_share = 5.82196e-3 from (-1:1);
    parameter real leakage_temp = 125.0;
    parameter real leakage_gap = 1.12 from (0:inf);
    parameter real leakage_xti = 3.0;

    // Gain string, in string units
    parameter real tap_base_units = 768.0 from (0:inf);
    parameter real r1_units = 29.5432 from (0:inf);
    parameter real string_head_share = 0.173149 from [0:1];
    parameter real r1_head_share = 0.023506 from [0:1];
    parameter real head_tc = -950e-6;
    parameter real body_tc1 = 170e-6;
    parameter real body_tc2 = 0.4e-6;

    // Offsets at the dVBE node and at the buffer, with their drift
    parameter real error_amp_offset = 20.3759e-6;
    parameter real error_amp_offset_tc1 = 0.18432e-6;
    parameter real error_amp_offset_tc2 = 1.08787e-9;
    parameter real buffer_offset = 141.804e-6;
    parameter real buffer_offset_tc1 = 0.74394e-6;
    parameter real buffer_offset_tc2 = 3.32551e-9;
    parameter real supply_sensitivity = -0.146667e-3;

    // Supply current, enabled and in power-down
    parameter real supply_current = 34.4329e-6 from [0:inf);
    parameter real supply_current_tc1 = 0.112574e-6;
    parameter real supply_current_tc2 = -2.45632e-12;
    parameter real powerdown_current = 14.0551e-9 from (0:inf);
    parameter real powerdown_current_tc1 = 7.02336e-3;
    parameter real powerdown_current_tc2 = 66.0398e-6;

    // Wake-up and logic thresholds
    parameter real wake_time_constant = 4.77416e-6 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    real supply, dtemp, kelvin, thermal_voltage;
    real enable, code;
    real leakage, dvbe, head, body, string_unit, r1_unit, ratio;
    real offset, target, current;

    analog function real level;
        input pin, supply, width;
        real pin, supply, width;
        begin
            level = 0.5 * (1.0 + tanh((pin - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        kelvin = $temperature;
        dtemp = kelvin - (temp_fit + `P_CELSIUS0);
        thermal_voltage = `P_K * kelvin / `P_Q;

        // Decode enable and the trim code
        enable = level(V(en, vss), supply, logic_width) * (1.0 - level(V(pd, vss), supply, logic_width));
        code = 32.0 * level(V(trim5, vss), supply, logic_width) + 16.0 * level(V(trim4, vss), supply, logic_width)
             + 8.0 * level(V(trim3, vss), supply, logic_width) + 4.0 * level(V(trim2, vss), supply, logic_width)
             + 2.0 * level(V(trim1, vss), supply, logic_width) + level(V(trim0, vss), supply, logic_width);

        // dVBE of the pair with Q2 losing part of its current to the substrate
        leakage = leakage_share * pow(kelvin / (leakage_temp + `P_CELSIUS0), leakage_xti)
                * exp(leakage_gap / (`P_K / `P_Q) * (1.0 / (leakage_temp + `P_CELSIUS0) - 1.0 / kelvin));
        dvbe = emission * (1.0 + emission_tc * dtemp) * thermal_voltage * (ln(area_ratio) - ln(1.0 - leakage));

        // Tap over R1 from head and body shares
        head = 1.0 + head_tc * dtemp;
        body = 1.0 + body_tc1 * dtemp + body_tc2 * dtemp * dtemp;
        string_unit = string_head_share * head + (1.0 - string_head_share) * body;
        r1_unit = r1_head_share * head + (1.0 - r1_head_share) * body;
        ratio = (tap_base_units + code) / r1_units * string_unit / r1_unit;

        // Settled output
        offset = error_amp_offset + error_amp_offset_tc1 * dtemp + error_amp_offset_tc2 * dtemp * dtemp;
        target = ratio * (dvbe + offset)
               + buffer_offset + buffer_offset_tc1 * dtemp + buffer_offset_tc2 * dtemp * dtemp
               + supply_sensitivity * (supply - vdd_fit);

        // Follow the target while enabled, fall to vss in power-down
        I(settled) <+ V(settled) - enable * target;
        I(settled) <+ wake_time_constant * ddt(V(settled));
        V(vtemp, vss) <+ V(settled);

        // Supply current
        current = enable * (supply_current + supply_current_tc1 * dtemp + supply_current_tc2 * dtemp * dtemp)
                + (1.0 - enable) * powerdown_current
                  * exp(powerdown_current_tc1 * dtemp + powerdown_current_tc2 * dtemp * dtemp);
        I(vdd, vss) <+ current;
    end
endmodule
