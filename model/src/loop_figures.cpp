// Loop figures from model runs

#include "crevo/loop_figures.hpp"

#include "crevo/noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace crevo {

namespace {

constexpr double kPi = 3.14159265358979323846;

double quantised_fcw(double fcw) { return std::round(fcw * 16777216.0) / 16777216.0; }

}  // namespace

TimeError record_time_error(Plant &plant, const StepFunction &step, double fcw, long cycles, int samples_per_cycle) {
  const double frequency = quantised_fcw(fcw) * plant.config().reference_hz;
  plant.sample_every_cycle(samples_per_cycle);
  for (long count = 0; count < cycles; ++count) step();
  const auto samples = plant.take_samples();
  plant.sample_every_cycle(0);

  // Seconds late against the ideal clock, about the record's mean
  TimeError error;
  error.sample_rate_hz = samples_per_cycle * plant.config().reference_hz;
  double mean = 0.0;
  for (const auto &sample : samples) {
    error.times.push_back(sample.time);
    error.seconds.push_back(-(sample.phase - frequency * sample.time) / frequency);
    mean += error.seconds.back() / samples.size();
  }
  for (auto &value : error.seconds) value -= mean;
  return error;
}

std::vector<TransferPoint> measure_transfer(Plant &plant, const StepFunction &step, double fcw,
                                            const std::vector<double> &frequencies_hz, double amplitude_cycles) {
  const double reference = plant.config().reference_hz;
  const double period = 1.0 / (fcw * reference);
  std::vector<TransferPoint> transfer;
  for (double frequency : frequencies_hz) {
    auto delay = [&](long cycle) { return amplitude_cycles * period * std::sin(2.0 * kPi * frequency * cycle / reference); };

    // Drive the modulation, let the loop settle into it, then record
    const long settle = 400;
    const long record = std::max<long>(4096, static_cast<long>(std::ceil(8.0 * reference / frequency)));
    std::vector<double> reference_delay;
    std::vector<double> dco_phase;
    for (long count = 0; count < settle + record; ++count) {
      const long next = plant.cycle() + 1;
      plant.set_reference_delay(delay(next));
      step();
      if (count >= settle) {
        reference_delay.push_back(delay(next));
        dco_phase.push_back(plant.last().dco_phase - quantised_fcw(fcw) * next);
      }
    }
    plant.set_reference_delay(0.0);
    for (long count = 0; count < settle; ++count) step();

    // A late reference makes a late DCO, so the DCO's delay is its phase deficit over its frequency
    std::vector<double> dco_delay;
    for (double phase : dco_phase) dco_delay.push_back(-phase * period);
    const auto input = noise::tone_phasor(reference_delay, reference, frequency);
    const auto output = noise::tone_phasor(dco_delay, reference, frequency);
    transfer.push_back({frequency, output / input});
  }
  return transfer;
}

double bandwidth_hz(const std::vector<TransferPoint> &transfer) {
  const double edge = 1.0 / std::sqrt(2.0);
  for (std::size_t i = 1; i < transfer.size(); ++i) {
    const double before = std::abs(transfer[i - 1].closed);
    const double after = std::abs(transfer[i].closed);
    if (before >= edge && after < edge) {
      const double share = (std::log(before) - std::log(edge)) / (std::log(before) - std::log(after));
      return std::exp(std::log(transfer[i - 1].frequency_hz) +
                      share * (std::log(transfer[i].frequency_hz) - std::log(transfer[i - 1].frequency_hz)));
    }
  }
  throw std::runtime_error("the closed-loop transfer never falls through -3 dB in the swept range");
}

double phase_margin_deg(const std::vector<TransferPoint> &transfer, double *crossover_hz) {
  // Open-loop gain from the closed loop, G = H / (1 - H)
  std::vector<std::complex<double>> open;
  for (const auto &point : transfer) open.push_back(point.closed / (1.0 - point.closed));
  for (std::size_t i = 1; i < open.size(); ++i) {
    const double before = std::abs(open[i - 1]);
    const double after = std::abs(open[i]);
    if (before >= 1.0 && after < 1.0) {
      const double share = std::log(before) / (std::log(before) - std::log(after));
      const double low = std::arg(open[i - 1]);
      double high = std::arg(open[i]);
      if (high - low > kPi) high -= 2.0 * kPi;
      if (low - high > kPi) high += 2.0 * kPi;
      if (crossover_hz)
        *crossover_hz = std::exp(std::log(transfer[i - 1].frequency_hz) +
                                 share * (std::log(transfer[i].frequency_hz) - std::log(transfer[i - 1].frequency_hz)));
      return 180.0 + (low + share * (high - low)) * 180.0 / kPi;
    }
  }
  throw std::runtime_error("the open-loop gain never falls through 1 in the swept range");
}

}  // namespace crevo
