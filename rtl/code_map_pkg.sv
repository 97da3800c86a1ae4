package code_map_pkg;

    // binary cells under one array cell, so an array cell is 2^BINARY_BITS
    // LSB and every other constant of the code map follows from it
    localparam int BINARY_BITS = 7;

    // array
    localparam int CELL_CODE   = 1 << BINARY_BITS;
    localparam int BAND_CELLS  = 8;
    localparam int BAND_CODE   = BAND_CELLS * CELL_CODE;
    localparam int BAND_BITS   = 6;
    localparam int BANDS       = 1 << BAND_BITS;
    localparam int TOP_BAND    = BANDS - 1;
    localparam int DAC_CELLS   = BAND_CELLS * TOP_BAND;
    localparam int ARRAY_CELLS = DAC_CELLS + 2 * BAND_CELLS - 1;
    localparam int CORE_CELLS  = ARRAY_CELLS - DAC_CELLS;
    localparam int FINE_LINES  = CORE_CELLS + BINARY_BITS;
    localparam int INDEX_WIDTH = $clog2(ARRAY_CELLS + 1);

    // codes
    // the fine code spans two bands, so a hop leaves the total code where it was
    localparam int FINE_WIDTH  = BINARY_BITS + 4;
    localparam int FINE_TOP    = 2 * BAND_CODE - 1;
    // band_dac's 256 base units, each an eighth of an array cell
    localparam int BASE_CODE   = 256 * CELL_CODE / 8;
    localparam int TOTAL_WIDTH = BAND_BITS + FINE_WIDTH;

    // the integral keeps 16 bits, so its fraction shrinks as the fine code widens
    localparam int INTEGRAL_WIDTH    = 16;
    localparam int INTEGRAL_FRACTION = INTEGRAL_WIDTH - FINE_WIDTH;
    localparam int INTEGRAL_TOP      = (1 << INTEGRAL_WIDTH) - 1;

    // drift tracker thresholds, 3/8 and 13/8 of a band
    localparam int LOWER_THRESHOLD = 3 * BAND_CODE / 8;
    localparam int UPPER_THRESHOLD = 13 * BAND_CODE / 8;

    // calibration
    localparam int GAIN_LOW_CODE  = BAND_CODE / 2;
    localparam int GAIN_HIGH_CODE = 3 * BAND_CODE / 2;
    localparam int PRESET_LOW     = GAIN_LOW_CODE;
    localparam int PRESET_HIGH    = GAIN_HIGH_CODE - 1;

    // calibration accepts kp from 4 LSB at 512 LSB a band, scaled with the
    // LSB, up to KP_MAX
    localparam int KP_WIDTH = 8;
    localparam int KP_MIN   = 4 * BAND_CODE / 512;
    localparam int KP_MAX   = (1 << KP_WIDTH) - 1;

    // preset_kp after reset, 14 LSB at 512 LSB a band
    localparam int DEFAULT_PRESET_KP = 14 * BAND_CODE / 512;

endpackage
