// Loop figures from model runs

#pragma once

#include "crevo/core_loop.hpp"
#include "crevo/parameters.hpp"

#include <complex>
#include <string>
#include <vector>

namespace crevo {

// Bank codes nearest a frequency, and the TDC and gain calibrations done on the
// plant as TDC_CAL and GAIN_CAL do them: one period with CAL = 1 over 64 cycles,
// and the phase drift over 64 cycles at tracking codes 16 and 48
struct Calibration {
  int coarse = 0;
  int acquisition = 0;
  double inverse_period = 0.0;
  double dco_gain = 0.0;
  double true_dco_gain = 0.0;
};
Calibration calibrate(const PlantConfig &config, double fcw, std::uint64_t seed);

CoreSettings tracking_settings(const Calibration &calibration, double fcw);

// Output time error, seconds late against the ideal FCW x f_R clock
struct TimeError {
  double sample_rate_hz = 0.0;
  std::vector<double> seconds;
};
TimeError record_time_error(CoreLoop &loop, long cycles, int samples_per_cycle);

// Closed-loop transfer from a reference phase modulation to the DCO phase
struct TransferPoint {
  double frequency_hz;
  std::complex<double> closed;
};
std::vector<TransferPoint> measure_transfer(CoreLoop &loop, const std::vector<double> &frequencies_hz,
                                            double amplitude_cycles);

double bandwidth_hz(const std::vector<TransferPoint> &transfer);
double phase_margin_deg(const std::vector<TransferPoint> &transfer, double *crossover_hz = nullptr);

}  // namespace crevo
