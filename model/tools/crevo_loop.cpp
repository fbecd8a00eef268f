// Model runs of crevo_core in TRACK

#include "crevo/core_loop.hpp"
#include "crevo/loop_figures.hpp"
#include "crevo/noise.hpp"
#include "crevo/parameters.hpp"
#include "crevo/plant.hpp"

#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace crevo;

constexpr double kPi = 3.14159265358979323846;
constexpr double kOutputHz = 1.8e9;
constexpr long kWarmUpCycles = 1500;
constexpr long kJitterCycles = 1 << 17;
constexpr long kRippleCycles = 1 << 14;
constexpr int kSamplesPerCycle = 4;

// key=value options after the parameter file
class Options {
 public:
  Options(int argc, char **argv, int first) {
    for (int i = first; i < argc; ++i) {
      const std::string text = argv[i];
      const auto equals = text.find('=');
      if (equals == std::string::npos) throw std::runtime_error("option '" + text + "' is not key=value");
      values_[text.substr(0, equals)] = text.substr(equals + 1);
    }
  }
  double number(const std::string &key, double fallback) {
    if (!values_.count(key)) return fallback;
    return parse(key, values_[key]);
  }
  std::vector<double> list(const std::string &key, const std::vector<double> &fallback) {
    if (!values_.count(key)) return fallback;
    std::vector<double> found;
    std::stringstream items(values_[key]);
    std::string item;
    while (std::getline(items, item, ',')) found.push_back(parse(key, item));
    if (found.empty()) throw std::runtime_error("option " + key + " lists nothing");
    return found;
  }
  void check_all_used(const std::vector<std::string> &known) const {
    for (const auto &entry : values_)
      if (std::find(known.begin(), known.end(), entry.first) == known.end())
        throw std::runtime_error("unknown option " + entry.first);
  }

 private:
  static double parse(const std::string &key, const std::string &text) {
    std::size_t used = 0;
    double value = 0.0;
    try {
      value = std::stod(text, &used);
    } catch (const std::exception &) {
      used = 0;
    }
    if (used == 0 || used != text.size()) throw std::runtime_error("option " + key + " is not a number: '" + text + "'");
    return value;
  }
  std::map<std::string, std::string> values_;
};

void say(const char *format, double a = 0, double b = 0, double c = 0, double d = 0) {
  std::printf("model: ");
  std::printf(format, a, b, c, d);
  std::printf("\n");
  std::fflush(stdout);
}

// The transistor settling run's start, cycle by cycle
int settle(const PlantConfig &config, Options &options) {
  options.check_all_used({"fcw", "inverse_period", "dco_gain", "track_preset", "coarse", "acq", "offset", "lock_count",
                          "gear_cycles", "cycles", "release_cycles"});
  CoreSettings settings;
  settings.fcw = options.number("fcw", 30.1);
  settings.inverse_period = options.number("inverse_period", settings.inverse_period);
  settings.dco_gain = options.number("dco_gain", settings.dco_gain);
  settings.track_preset = options.number("track_preset", 32.0);
  settings.coarse_preset = static_cast<int>(options.number("coarse", 17));
  settings.acq_preset = static_cast<int>(options.number("acq", 11));
  settings.phase_offset = options.number("offset", 0.15);
  settings.lock_count = static_cast<int>(options.number("lock_count", 8));
  settings.gear_cycles = static_cast<int>(options.number("gear_cycles", 0));
  const long cycles = static_cast<long>(options.number("cycles", 43));

  // The transistor run is noiseless, so this one is too
  CoreLoop loop(config, settings, 1, options.number("release_cycles", 1.75));
  loop.plant().set_noise(false);
  std::printf("cycle,edge_error_cycles,logic_error_cycles,track_word,locked\n");
  const double fcw = std::round(settings.fcw * 16777216.0) / 16777216.0;
  for (long cycle = 0; cycle < cycles; ++cycle) {
    loop.step();
    const auto &measurement = loop.plant().last();
    std::printf("%ld,%.6f,%.6f,%.4f,%d\n", measurement.cycle, fcw * measurement.cycle - measurement.fref_phase,
                loop.phase_error(), loop.track_word(), loop.locked() ? 1 : 0);
  }
  return 0;
}

struct Run {
  double fcw;
  Calibration calibration;
};

Run prepare(const PlantConfig &config, double fcw, std::uint64_t seed) {
  Run run{fcw, calibrate(config, fcw, seed)};
  say("FCW %.4f: bands %.0f/%.0f, inverse period %.5f", fcw, run.calibration.coarse, run.calibration.acquisition,
      run.calibration.inverse_period);
  say("  DCO gain %.1f codes a cycle a reference cycle from the drift at codes 16 and 48 (%.1f from the band table)",
      run.calibration.dco_gain, run.calibration.true_dco_gain);
  return run;
}

// Every figure of the model bench that crevo_core can give
int figures(const PlantConfig &base, Options &options) {
  options.check_all_used({"fcws", "ripple_fcws", "transfer_fcw", "amplitude_cycles", "seed"});
  const auto fcws = options.list("fcws", {29.35, 29.5, 30.0, 30.084, 30.1, 30.5, 30.65});
  const auto ripple_fcws = options.list("ripple_fcws", {29.5, 30.0, 30.084, 30.1, 30.5});
  const double transfer_fcw = options.number("transfer_fcw", 30.1);
  const double amplitude = options.number("amplitude_cycles", 0.1);
  const auto seed = static_cast<std::uint64_t>(options.number("seed", 1));

  // Random jitter with DCO, TDC and reference noise, at every FCW
  say("random jitter, 10 kHz to 40 MHz at the 1.8 GHz output, DCO %.1f dBc/Hz at %.1f MHz, TDC %.2f ps rms",
      base.dco_noise_dbc_hz, base.dco_noise_offset_hz * 1e-6, base.tdc_noise_s * 1e12);
  double worst_rj = -1.0, worst_rj_fcw = 0.0;
  for (double fcw : fcws) {
    const Run run = prepare(base, fcw, seed);
    CoreLoop noisy(base, tracking_settings(run.calibration, fcw), seed);
    noisy.run(kWarmUpCycles);
    const bool locked = noisy.locked();
    const auto error = record_time_error(noisy, kJitterCycles, kSamplesPerCycle);
    const double rj = noise::integrated_jitter_s(error.seconds, error.sample_rate_hz, 10e3, 40e6, 1 << 17) * 1e12;

    // The same run without device noise leaves the TDC's quantisation alone
    CoreLoop quiet(base, tracking_settings(run.calibration, fcw), seed);
    quiet.plant().set_noise(false);
    quiet.run(kWarmUpCycles);
    const auto quiet_error = record_time_error(quiet, kJitterCycles, kSamplesPerCycle);
    const double rj_quiet = noise::integrated_jitter_s(quiet_error.seconds, quiet_error.sample_rate_hz, 10e3, 40e6, 1 << 17) * 1e12;
    say("  FCW %.4f: %.3f ps rms with noise, %.3f ps from quantisation alone, locked %.0f", fcw, rj, rj_quiet, locked);
    if (!locked) throw std::runtime_error("the loop is not locked when the jitter record starts");
    if (rj > worst_rj) {
      worst_rj = rj;
      worst_rj_fcw = fcw;
    }
  }

  // Closed-loop transfer from a small reference phase modulation
  say("transfer at FCW %.4f from a %.2f-cycle reference phase modulation, noise off", transfer_fcw, amplitude);
  const Run transfer_run = prepare(base, transfer_fcw, seed);
  CoreLoop modulated(base, tracking_settings(transfer_run.calibration, transfer_fcw), seed);
  modulated.plant().set_noise(false);
  modulated.run(kWarmUpCycles);
  std::vector<double> frequencies;
  for (int point = 0; point <= 24; ++point) frequencies.push_back(50e3 * std::pow(10.0, point / 12.0));
  const auto transfer = measure_transfer(modulated, frequencies, amplitude);
  for (const auto &point : transfer)
    say("  %8.1f kHz  |H| %6.2f dB  %7.1f deg", point.frequency_hz * 1e-3, 20.0 * std::log10(std::abs(point.closed)),
        std::arg(point.closed) * 180.0 / kPi);
  const double bandwidth = bandwidth_hz(transfer);
  double crossover = 0.0;
  const double margin = phase_margin_deg(transfer, &crossover);
  say("  -3 dB at %.1f kHz, open-loop gain G = H/(1-H) crosses 1 at %.1f kHz with %.1f deg of margin", bandwidth * 1e-3,
      crossover * 1e-3, margin);

  // Supply ripple: the output's time error with the ripple less the same run without it
  PlantConfig rippled = base;
  rippled.ripple_v = 20e-3;
  rippled.ripple_hz = 10e6;
  say("supply ripple of %.0f mV peak at %.0f MHz, noise off", rippled.ripple_v * 1e3, rippled.ripple_hz * 1e-6);
  double worst_dj = -1.0, worst_dj_fcw = 0.0, worst_spur = -400.0, worst_spur_fcw = 0.0;
  for (double fcw : ripple_fcws) {
    const Run run = prepare(base, fcw, seed);
    CoreLoop with(rippled, tracking_settings(run.calibration, fcw), seed);
    CoreLoop without(base, tracking_settings(run.calibration, fcw), seed);
    with.plant().set_noise(false);
    without.plant().set_noise(false);
    with.run(kWarmUpCycles);
    without.run(kWarmUpCycles);
    const auto rippled_error = record_time_error(with, kRippleCycles, kSamplesPerCycle);
    const auto plain_error = record_time_error(without, kRippleCycles, kSamplesPerCycle);

    // Add the divider and lo_buffer delay change, which lies outside the loop
    std::vector<double> difference;
    for (std::size_t n = 0; n < rippled_error.seconds.size() && n < plain_error.seconds.size(); ++n) {
      const double time = (kWarmUpCycles + static_cast<double>(n) / kSamplesPerCycle) / base.reference_hz;
      const double ripple = rippled.ripple_v * std::sin(2.0 * kPi * rippled.ripple_hz * time + rippled.ripple_phase_rad);
      difference.push_back(rippled_error.seconds[n] - plain_error.seconds[n] + rippled.output_delay_push_s_per_v * ripple);
    }
    const double dj = noise::peak_to_peak(difference) * 1e12;

    // Reference spur of the loop's own code updates, from the run without ripple
    const auto phase = noise::time_to_phase(plain_error.seconds, kOutputHz);
    const double spur = noise::spur_dbc(phase, plain_error.sample_rate_hz, base.reference_hz);
    say("  FCW %.4f: %.3f ps pp from the ripple, reference spur %.1f dBc", fcw, dj, spur);
    if (dj > worst_dj) {
      worst_dj = dj;
      worst_dj_fcw = fcw;
    }
    if (spur > worst_spur) {
      worst_spur = spur;
      worst_spur_fcw = fcw;
    }
  }

  say("figures from the C++ model (crevo_core in TRACK around the plant), worst over the FCWs listed");
  std::printf("rj_ps = %.4f\n", worst_rj);
  std::printf("rj_fcw = %.4f\n", worst_rj_fcw);
  std::printf("bw_khz = %.2f\n", bandwidth * 1e-3);
  std::printf("pm_deg = %.2f\n", margin);
  std::printf("dj_pp_ps = %.4f\n", worst_dj);
  std::printf("dj_fcw = %.4f\n", worst_dj_fcw);
  std::printf("ref_spur_dbc = %.2f\n", worst_spur);
  std::printf("ref_spur_fcw = %.4f\n", worst_spur_fcw);
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(1, argv);
  if (argc < 3 || (std::string(argv[1]) != "settle" && std::string(argv[1]) != "figures")) {
    std::fprintf(stderr, "usage: crevo_loop settle|figures PARAMETER_FILE [key=value ...]\n");
    return 2;
  }
  try {
    const Parameters parameters = Parameters::load(argv[2]);
    const PlantConfig config = PlantConfig::from(parameters);
    parameters.check_all_used();
    Options options(argc, argv, 3);
    return std::string(argv[1]) == "settle" ? settle(config, options) : figures(config, options);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "crevo_loop: error: %s\n", error.what());
    return 1;
  }
}
