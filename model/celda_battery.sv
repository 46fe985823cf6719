// Battery, source resistance and pin decoupling
module celda_battery (
    input  logic tick,
    input  logic reset,
    input  real  h,
    input  real  battery,
    input  real  load_current,
    output real  pvdd,
    output real  battery_current
);
    localparam real R_BATTERY = 0.1;
    localparam real C_DECOUPLE = 1e-6;
    localparam real R_DECOUPLE = 20e-3;

    real decouple;

    // supply pin between the battery and the decoupling branch
    assign pvdd = (battery / R_BATTERY + decouple / R_DECOUPLE - load_current)
                  / (1.0 / R_BATTERY + 1.0 / R_DECOUPLE);
    assign battery_current = (battery - pvdd) / R_BATTERY;

    // charge the decoupling capacitor
    always @(negedge tick)
        if (reset)
            decouple <= battery;
        else
            decouple <= decouple + h * (pvdd - decouple) / (R_DECOUPLE * C_DECOUPLE);
endmodule
