// Loop figures from model runs

#pragma once

#include "crevo/plant.hpp"

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace crevo {

// One reference cycle of whichever logic closes the loop around a plant
using StepFunction = std::function<void()>;

// Output time error, seconds late against the ideal FCW x f_R clock
struct TimeError {
  double sample_rate_hz = 0.0;
  std::vector<double> times;
  std::vector<double> seconds;
};
TimeError record_time_error(Plant &plant, const StepFunction &step, double fcw, long cycles, int samples_per_cycle);

// Closed-loop transfer from a reference phase modulation to the DCO phase
struct TransferPoint {
  double frequency_hz;
  std::complex<double> closed;
};
std::vector<TransferPoint> measure_transfer(Plant &plant, const StepFunction &step, double fcw,
                                            const std::vector<double> &frequencies_hz, double amplitude_cycles);

double bandwidth_hz(const std::vector<TransferPoint> &transfer);
double phase_margin_deg(const std::vector<TransferPoint> &transfer, double *crossover_hz = nullptr);

}  // namespace crevo
