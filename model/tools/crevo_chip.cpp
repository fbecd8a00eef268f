// crevo_top's figures around the plant

#include "crevo/loop_figures.hpp"
#include "crevo/model.hpp"
#include "crevo/noise.hpp"
#include "crevo/options.hpp"
#include "crevo/parameters.hpp"
#include "crevo/plant.hpp"

#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <memory>
#include <string>
#include <vector>

namespace {

using namespace crevo;

constexpr double kPi = 3.14159265358979323846;
constexpr double kOutputHz = 1.8e9;
constexpr std::uint8_t kControl = 0x00;
constexpr std::uint8_t kFcw = 0x04;
constexpr std::uint8_t kInvPeriod = 0x18;
constexpr std::uint32_t kClosedLoop = 0x71;
constexpr std::uint32_t kRefine = 0x20;
constexpr long kLockLimitCycles = 4800;
constexpr int kSamplesPerCycle = 4;

// The refinement dithers the reference phase over its first three 4096-cycle windows after
// lock, so every record starts 20480 cycles after the lock flag.
constexpr long kSettleCycles = 20480;

// Jitter record of 2.18 ms (21.8 periods of 10 kHz), in segments of 546 us (5.5 periods)
constexpr long kJitterCycles = 1L << 18;
constexpr std::size_t kJitterSegment = std::size_t{1} << 18;

// Ripple runs: 2000 cycles for the switch-on transient, then 1.09 ms, which holds 87 beats
// of a fractional spur 80 kHz from the 10 MHz ripple
constexpr long kRippleSettleCycles = 2000;
constexpr long kRippleCycles = 1L << 17;

void say(const char *format, ...) {
  std::va_list arguments;
  va_start(arguments, format);
  std::printf("model: ");
  std::vprintf(format, arguments);
  std::printf("\n");
  std::fflush(stdout);
  va_end(arguments);
}

// Frequencies where the ripple leaves tones in the output time error: the ripple and its
// harmonic, each moved by up to twice the fractional frequency and by the reference, folded
// into the record's band. Tones within four periods of a record's ends are left out.
std::vector<double> ripple_tones(double ripple_hz, double fcw, double reference_hz, double sample_rate_hz,
                                 std::size_t length) {
  const double fractional_hz = std::fabs(fcw - std::round(fcw)) * reference_hz;
  const double margin = 4.0 * sample_rate_hz / static_cast<double>(length);
  std::vector<double> tones;
  for (int reference = 0; reference <= 2; ++reference)
    for (int harmonic = 1; harmonic <= 2; ++harmonic)
      for (int fractional = -2; fractional <= 2; ++fractional)
        for (int sign : {-1, 1}) {
          double frequency = std::fabs(reference * reference_hz + sign * harmonic * ripple_hz + fractional * fractional_hz);
          frequency = std::fmod(frequency, sample_rate_hz);
          if (frequency > sample_rate_hz / 2.0) frequency = sample_rate_hz - frequency;
          if (frequency > margin && frequency < sample_rate_hz / 2.0 - margin) tones.push_back(frequency);
        }
  return tones;
}

// Enable the closed loop from reset, and return the cycles from enable to the lock flag, or -1
long cold_start(Model &model, double fcw) {
  model.reset();
  model.write(kFcw, static_cast<std::uint32_t>(std::lround(fcw * 16777216.0)));
  model.write(kControl, kClosedLoop);
  const long cycles = model.run_until([](const Model &m) { return m.locked() || m.error(); }, kLockLimitCycles);
  return cycles >= 0 && model.locked() ? cycles : -1;
}

struct Started {
  std::unique_ptr<Model> model;
  double lock_us = -1.0;
};

// A model locked from a cold start and past the refinement's dither, or lock_us < 0. With
// true_period the refinement is switched off at lock and INV_PERIOD is written with the
// plant's own period at FCW, as a reference for the logic's figure.
Started start(const PlantConfig &config, double fcw, std::uint64_t seed, bool noisy, bool true_period = false) {
  Started started{std::make_unique<Model>(config, seed)};
  started.model->plant().set_noise(noisy);
  const long cycles = cold_start(*started.model, fcw);
  if (cycles < 0) return started;
  started.lock_us = cycles / config.reference_hz * 1e6;
  if (true_period) {
    const double inverse_period = fcw * config.reference_hz * config.tdc_step_s;
    started.model->write(kControl, kClosedLoop & ~kRefine);
    started.model->write(kInvPeriod, static_cast<std::uint32_t>(std::lround(inverse_period * 65536.0)));
  }
  started.model->run(kSettleCycles);
  if (!started.model->locked()) started.lock_us = -1.0;
  return started;
}

StepFunction stepper(Model &model) {
  return [&model] { model.step(); };
}

int figures(const PlantConfig &base, Options &options) {
  options.check_all_used({"fcws", "transfer_fcw", "amplitude_cycles", "seed", "jitter_cycles", "true_period"});
  const auto fcws = options.list("fcws", {29.35, 29.5, 29.75, 30.0, 30.084, 30.1, 30.25, 30.5, 30.65});
  const double transfer_fcw = options.number("transfer_fcw", 30.1);
  const double amplitude = options.number("amplitude_cycles", 0.1);
  const auto seed = static_cast<std::uint64_t>(options.number("seed", 1));
  const auto jitter_cycles = static_cast<long>(options.number("jitter_cycles", kJitterCycles));
  const bool true_period = options.number("true_period", 0.0) != 0.0;
  if (true_period) say("INV_PERIOD written with the plant's own period at lock, and the refinement off");

  // Cold start with noise, lock time and random jitter at each FCW
  say("cold start from enable to the lock flag, then random jitter 10 kHz to 40 MHz at the 1.8 GHz output");
  say("DCO %.1f dBc/Hz at %.1f MHz, TDC %.2f ps rms, records of %.2f ms from %ld cycles after lock",
      base.dco_noise_dbc_hz, base.dco_noise_offset_hz * 1e-6, base.tdc_noise_s * 1e12,
      jitter_cycles / base.reference_hz * 1e3, kSettleCycles);
  int unlocked = 0;  // noisy runs that did not lock or lost lock
  double worst_lock = -1.0, worst_lock_fcw = 0.0, lock_30_1 = -1.0;
  double worst_rj = -1.0, worst_rj_fcw = 0.0;
  for (double fcw : fcws) {
    Started noisy = start(base, fcw, seed, true, true_period);
    if (noisy.lock_us < 0.0) {
      say("  FCW %.4f: NO LOCK within %.0f us of enable, or lock lost after it", fcw,
          kLockLimitCycles / base.reference_hz * 1e6);
      ++unlocked;
      continue;
    }
    if (std::fabs(fcw - 30.1) < 1e-9) lock_30_1 = noisy.lock_us;
    if (noisy.lock_us > worst_lock) {
      worst_lock = noisy.lock_us;
      worst_lock_fcw = fcw;
    }
    Model &model = *noisy.model;
    const auto error = record_time_error(model.plant(), stepper(model), fcw, jitter_cycles, kSamplesPerCycle);
    const double rj = noise::integrated_jitter_s(error.seconds, error.sample_rate_hz, 10e3, 40e6,
                                                 std::min(kJitterSegment, error.seconds.size())) * 1e12;
    const bool kept = model.locked();
    say("  FCW %.4f: lock %.2f us, %.3f ps rms, coarse %d acquisition %d, lock %s through the record", fcw,
        noisy.lock_us, rj, model.plant().controls().coarse, model.plant().controls().acquisition,
        kept ? "kept" : "LOST");
    if (!kept) ++unlocked;

    // Report the spur at the fractional frequency, where a wrong TDC period puts its sawtooth
    const double fractional_hz = std::fabs(fcw - std::round(fcw)) * base.reference_hz;
    if (fractional_hz >= 10e3 && fractional_hz <= 40e6) {
      const auto phase = noise::time_to_phase(error.seconds, kOutputHz);
      say("    fractional spur %.1f dBc at %.1f kHz", noise::spur_dbc(phase, error.sample_rate_hz, fractional_hz),
          fractional_hz * 1e-3);
    }
    if (rj > worst_rj) {
      worst_rj = rj;
      worst_rj_fcw = fcw;
    }
  }

  // Closed-loop transfer from a small reference phase modulation
  say("transfer at FCW %.4f from a %.2f-cycle reference phase modulation, noise off", transfer_fcw, amplitude);
  Started modulated = start(base, transfer_fcw, seed, false, true_period);
  if (modulated.lock_us < 0.0) throw std::runtime_error("no lock for the transfer run");
  std::vector<double> frequencies;
  for (int point = 0; point <= 24; ++point) frequencies.push_back(50e3 * std::pow(10.0, point / 12.0));
  const auto transfer =
      measure_transfer(modulated.model->plant(), stepper(*modulated.model), transfer_fcw, frequencies, amplitude);
  for (const auto &point : transfer)
    say("  %8.1f kHz  |H| %6.2f dB  %7.1f deg", point.frequency_hz * 1e-3, 20.0 * std::log10(std::abs(point.closed)),
        std::arg(point.closed) * 180.0 / kPi);
  const double bandwidth = bandwidth_hz(transfer);
  double crossover = 0.0;
  const double margin = phase_margin_deg(transfer, &crossover);
  say("  -3 dB at %.1f kHz, open-loop gain G = H/(1-H) crosses 1 at %.1f kHz with %.1f deg of margin", bandwidth * 1e-3,
      crossover * 1e-3, margin);

  // Supply ripple switched on in one of two identical locked runs
  const double ripple_v = 20e-3;
  say("supply ripple of %.0f mV peak at %.0f MHz switched on after lock, noise off, output time error less the "
      "same run without it; deterministic jitter from its tones at the ripple, its harmonic and their products "
      "with the fractional frequency and the reference", ripple_v * 1e3, base.ripple_hz * 1e-6);
  int rippled_unlocked = 0;  // ripple runs that did not lock, or lost lock under the ripple
  int plain_unlocked = 0;     // their twins without the ripple that did not lock or lost lock
  double worst_dj = -1.0, worst_dj_fcw = 0.0, worst_spur = -400.0, worst_spur_fcw = 0.0, worst_difference = -1.0;
  for (double fcw : fcws) {
    Started with = start(base, fcw, seed, false, true_period);
    Started without = start(base, fcw, seed, false, true_period);
    if (with.lock_us < 0.0 || without.lock_us < 0.0) {
      say("  FCW %.4f: NO LOCK without noise", fcw);
      ++rippled_unlocked;
      ++plain_unlocked;
      continue;
    }
    with.model->plant().set_ripple(ripple_v);
    with.model->run(kRippleSettleCycles);
    without.model->run(kRippleSettleCycles);
    const auto rippled = record_time_error(with.model->plant(), stepper(*with.model), fcw, kRippleCycles, kSamplesPerCycle);
    const auto plain = record_time_error(without.model->plant(), stepper(*without.model), fcw, kRippleCycles, kSamplesPerCycle);

    // Add the divider and lo_buffer delay change, which lies outside the loop
    std::vector<double> difference;
    for (std::size_t n = 0; n < rippled.seconds.size() && n < plain.seconds.size(); ++n) {
      const double ripple = ripple_v * std::sin(2.0 * kPi * base.ripple_hz * rippled.times[n] + base.ripple_phase_rad);
      difference.push_back(rippled.seconds[n] - plain.seconds[n] + base.output_delay_push_s_per_v * ripple);
    }
    auto tones = noise::tones_at(difference, rippled.sample_rate_hz,
                                 ripple_tones(base.ripple_hz, fcw, base.reference_hz, rippled.sample_rate_hz, difference.size()));
    double dj = 0.0;
    for (const auto &tone : tones) dj += 2.0 * tone.amplitude * 1e12;
    const double spread = noise::peak_to_peak(difference) * 1e12;
    worst_difference = std::max(worst_difference, spread);

    // Reference spur of the loop's own code updates, from the run without ripple
    const auto phase = noise::time_to_phase(plain.seconds, kOutputHz);
    const double spur = noise::spur_dbc(phase, plain.sample_rate_hz, base.reference_hz);
    const bool kept = with.model->locked() && without.model->locked();
    say("  FCW %.4f: %.3f ps pp from the ripple's tones (%.3f ps pp of the whole difference), reference spur %.1f dBc, "
        "lock %s", fcw, dj, spread, spur, kept ? "kept" : "LOST");
    std::sort(tones.begin(), tones.end(), [](const auto &a, const auto &b) { return a.amplitude > b.amplitude; });
    for (std::size_t k = 0; k < tones.size() && k < 3; ++k)
      say("    tone %.3f ps at %.2f MHz", tones[k].amplitude * 1e12, tones[k].frequency_hz * 1e-6);
    if (!kept) ++rippled_unlocked;
    if (!without.model->locked()) ++plain_unlocked;
    if (dj > worst_dj) {
      worst_dj = dj;
      worst_dj_fcw = fcw;
    }
    if (spur > worst_spur) {
      worst_spur = spur;
      worst_spur_fcw = fcw;
    }
  }

  // A figure is given only where every run behind it locked and kept lock; the rows whose
  // figures are not given fail in the sign-off for want of a value
  say("figures from the C++ model (crevo_top around the plant), worst over the FCWs listed");
  if (unlocked > 0) {
    say("%d cold starts with noise did not lock or lost lock, so lock time and random jitter are not given", unlocked);
  } else {
    std::printf("lock_time_us = %.3f\n", worst_lock);
    std::printf("lock_fcw = %.4f\n", worst_lock_fcw);
    std::printf("lock_time_30_1_us = %.3f\n", lock_30_1);
    std::printf("rj_ps = %.4f\n", worst_rj);
    std::printf("rj_fcw = %.4f\n", worst_rj_fcw);
  }
  if (rippled_unlocked > 0) {
    say("%d ripple runs did not lock or lost lock, so the ripple's jitter is not given", rippled_unlocked);
  } else {
    std::printf("dj_pp_ps = %.4f\n", worst_dj);
    std::printf("dj_fcw = %.4f\n", worst_dj_fcw);
    std::printf("ripple_difference_pp_ps = %.4f\n", worst_difference);
  }
  if (plain_unlocked > 0) {
    say("%d runs without the ripple did not lock or lost lock, so the reference spur is not given", plain_unlocked);
  } else {
    std::printf("ref_spur_dbc = %.2f\n", worst_spur);
    std::printf("ref_spur_fcw = %.4f\n", worst_spur_fcw);
  }
  std::printf("bw_khz = %.2f\n", bandwidth * 1e-3);
  std::printf("pm_deg = %.2f\n", margin);
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(1, argv);
  if (argc < 3 || std::string(argv[1]) != "figures") {
    std::fprintf(stderr, "usage: crevo_chip figures PARAMETER_FILE [key=value ...]\n");
    return 2;
  }
  try {
    const Parameters parameters = Parameters::load(argv[2]);
    const PlantConfig config = PlantConfig::from(parameters);
    parameters.check_all_used();
    Options options(argc, argv, 3);
    return figures(config, options);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "crevo_chip: error: %s\n", error.what());
    return 1;
  }
}
