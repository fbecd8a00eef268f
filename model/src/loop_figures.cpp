// Loop figures from model runs

#include "crevo/loop_figures.hpp"

#include "crevo/noise.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace crevo {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kCalibrationCycles = 64;
constexpr int kSettleCycles = 8;

double quantised_fcw(double fcw) { return std::round(fcw * 16777216.0) / 16777216.0; }

int johnson_count(std::uint32_t code) {
  int ones = 0;
  for (int bit = 0; bit < 5; ++bit) ones += (code >> bit) & 1u;
  return (code & 0x10u) ? 10 - ones : ones;
}

// Run a plant with fixed codes and return its measurements after a settling time
std::vector<Measurement> open_loop(Plant &plant, Controls controls, int cycles) {
  std::vector<Measurement> taken;
  for (int cycle = 0; cycle < kSettleCycles + cycles; ++cycle) {
    const Measurement &measurement = plant.rising_edge();
    if (cycle >= kSettleCycles) taken.push_back(measurement);
    plant.falling_edge();
    plant.apply(controls);
  }
  return taken;
}

// Mean DCO advance per reference cycle less the FCW, from count and TDC as the logic decodes them
double mean_drift(const std::vector<Measurement> &taken, double inverse_period, double fcw) {
  double total = 0.0;
  for (std::size_t n = 1; n < taken.size(); ++n) {
    const double now = johnson_count(taken[n].count_code) - taken[n].tdc_ones * inverse_period;
    const double before = johnson_count(taken[n - 1].count_code) - taken[n - 1].tdc_ones * inverse_period;
    double drift = now - before - fcw;
    drift -= 10.0 * std::round(drift / 10.0);
    total += drift;
  }
  return total / (taken.size() - 1);
}

}  // namespace

Calibration calibrate(const PlantConfig &config, double fcw, std::uint64_t seed) {
  Calibration calibration;
  const double target = fcw * config.reference_hz;

  // Band and acquisition codes nearest the target at mid tracking code
  Plant plant(config, seed);
  const BandTable &bands = plant.dco().bands();
  double best = 1e30;
  for (int coarse = 0; coarse < 32; ++coarse)
    for (int acquisition = 0; acquisition < 16; ++acquisition) {
      const double miss = std::fabs(bands.frequency(coarse, acquisition, 32) - target);
      if (miss < best) {
        best = miss;
        calibration.coarse = coarse;
        calibration.acquisition = acquisition;
      }
    }

  // Start the DCO and the counter
  Controls controls;
  controls.bias_en = true;
  controls.counter_rst_n = true;
  controls.coarse = calibration.coarse;
  controls.acquisition = calibration.acquisition;
  controls.tracking = 32;
  plant.apply(controls);
  const int start_cycles = static_cast<int>(std::ceil(config.bias_start_s * config.reference_hz)) + 2;
  open_loop(plant, controls, start_cycles);

  // One period with CAL = 1
  controls.tdc_cal = true;
  double ones = 0.0;
  for (const auto &measurement : open_loop(plant, controls, kCalibrationCycles)) ones += measurement.tdc_ones;
  calibration.inverse_period = kCalibrationCycles / ones;

  // Drift at two tracking codes
  controls.tdc_cal = false;
  controls.tracking = 16;
  const double low = mean_drift(open_loop(plant, controls, kCalibrationCycles + 1), calibration.inverse_period, fcw);
  controls.tracking = 48;
  const double high = mean_drift(open_loop(plant, controls, kCalibrationCycles + 1), calibration.inverse_period, fcw);
  if (!(high > low)) throw std::runtime_error("the gain calibration drift does not grow with the tracking code");
  calibration.dco_gain = 32.0 / (high - low);
  calibration.true_dco_gain = config.reference_hz / bands.tracking_step(calibration.coarse, calibration.acquisition, 32);
  return calibration;
}

CoreSettings tracking_settings(const Calibration &calibration, double fcw) {
  CoreSettings settings;
  settings.fcw = fcw;
  settings.inverse_period = calibration.inverse_period;
  settings.dco_gain = calibration.dco_gain;
  settings.track_preset = 32.0;
  settings.coarse_preset = calibration.coarse;
  settings.acq_preset = calibration.acquisition;
  settings.phase_offset = 0.0;
  settings.lock_count = 64;
  settings.gear_cycles = 64;
  return settings;
}

TimeError record_time_error(CoreLoop &loop, long cycles, int samples_per_cycle) {
  Plant &plant = loop.plant();
  const double frequency = quantised_fcw(loop.settings().fcw) * plant.config().reference_hz;
  plant.sample_every_cycle(samples_per_cycle);
  loop.run(cycles);
  const auto samples = plant.take_samples();
  plant.sample_every_cycle(0);

  // Seconds late against the ideal clock, about the record's mean
  TimeError error;
  error.sample_rate_hz = samples_per_cycle * plant.config().reference_hz;
  double mean = 0.0;
  for (const auto &sample : samples) {
    error.seconds.push_back(-(sample.phase - frequency * sample.time) / frequency);
    mean += error.seconds.back() / samples.size();
  }
  for (auto &value : error.seconds) value -= mean;
  return error;
}

std::vector<TransferPoint> measure_transfer(CoreLoop &loop, const std::vector<double> &frequencies_hz,
                                            double amplitude_cycles) {
  Plant &plant = loop.plant();
  const double reference = plant.config().reference_hz;
  const double period = 1.0 / (loop.settings().fcw * reference);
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
      loop.step();
      if (count >= settle) {
        reference_delay.push_back(delay(next));
        dco_phase.push_back(plant.last().dco_phase - quantised_fcw(loop.settings().fcw) * next);
      }
    }
    plant.set_reference_delay(0.0);
    loop.run(settle);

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
