// Closed-loop test of crevo_core

#include "Vcrevo_core.h"
#include "Vcrevo_core___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <vector>

namespace {

constexpr double kReferenceHz = 120e6;
constexpr double kReferencePeriod = 1.0 / kReferenceHz;
constexpr double kTdcStep = 12.5e-12;
constexpr int kTdcStages = 66;
constexpr double kTrackStepHz = 146e3;
constexpr double kTrackHeadroom = 31.0;
constexpr double kTrackPreset = 32.0;
constexpr double kPhaseOffset = 0.15;
constexpr int kLockCount = 8;
constexpr int kLoopSamples = 48;
constexpr int kResidualSamples = 10;
constexpr double kResidualLimitPs = 20.0;

// Counter state as J4..J0 for a count modulo 10
uint32_t johnson_code(int count) {
  if (count <= 5) return (1u << count) - 1u;
  return (0x1fu << (count - 5)) & 0x1fu;
}

struct LoopCase {
  const char *name;
  double fcw;
  double preset_error_hz;
  bool bubbles;
  int gear_cycles;
};

struct LoopResult {
  int lock_sample = -1;
  double residual_ps = 0.0;
  double true_residual_ps = 0.0;
  int first_word_step = 0;
  double first_proportional_codes = 0.0;
  int rail_samples = 0;
  int windup_samples = 0;
  double start_error = 0.0;
  double error_after_correction = 0.0;
  std::vector<int> track_word;
  std::vector<double> true_error;
};

// Run the Verilated core against a DCO phase model for one case
LoopResult run_loop(const LoopCase &loop_case, uint32_t seed) {
  LoopResult result;
  auto context = std::make_unique<VerilatedContext>();
  auto core = std::make_unique<Vcrevo_core>(context.get());

  const double nominal_hz = loop_case.fcw * kReferenceHz;
  const double dco_period = 1.0 / nominal_hz;
  const uint32_t fcw_code = static_cast<uint32_t>(std::lround(loop_case.fcw * 16777216.0));
  const double fcw_quantised = fcw_code / 16777216.0;

  // Configure the core
  core->fcw = fcw_code;
  core->inv_period = static_cast<uint32_t>(std::lround(65536.0 * kTdcStep / dco_period));
  core->dco_gain = static_cast<uint32_t>(std::lround(256.0 * kReferenceHz / kTrackStepHz));
  core->track_preset = static_cast<uint32_t>(std::lround(kTrackPreset * 256.0));
  core->coarse_preset = 16;
  core->acq_preset = 8;
  core->phase_offset = static_cast<uint32_t>(std::lround(kPhaseOffset * 65536.0)) & 0xfffffu;
  core->lock_count = kLockCount;
  core->gear_cycles = static_cast<uint32_t>(loop_case.gear_cycles);
  // Leave the start dither off, because this test's TDC has no start delay to switch
  core->tdc_dither_enable = 0;
  for (int word = 0; word < (kTdcStages + 31) / 32; ++word) core->tdc_code[word] = 0;
  core->count_code = 0;
  core->rst_n = 0;
  core->fref = 0;
  core->eval();

  // Start the DCO at a seeded phase, off by the preset error
  std::mt19937 generator(seed);
  std::uniform_real_distribution<double> uniform(0.0, 1.0);
  double phase = uniform(generator);
  double time = 0.0;
  double frequency = nominal_hz + loop_case.preset_error_hz;
  auto advance = [&](double to) {
    phase += frequency * (to - time);
    time = to;
  };

  const double release_time = 0.25 * kReferencePeriod;
  double release_phase = 0.0;
  double aligned_phase = 0.0;
  const int cycles = kLoopSamples + 2;

  for (int cycle = 0; cycle <= cycles; ++cycle) {
    const double rise = cycle * kReferencePeriod;

    // Rising FREF edge and the measurement it starts
    advance(rise);
    core->fref = 1;
    core->eval();

    // The synchronising flop takes FREF on the next DCO edge and CKR follows one
    // period later, so the TDC reads one to two periods
    const double next_edge = std::floor(phase) + 1.0;
    const double interval = (next_edge - phase) / frequency + 1.0 / frequency;
    const int ones = std::min(kTdcStages, static_cast<int>(std::floor(interval / kTdcStep)));
    std::vector<bool> thermometer(kTdcStages, false);
    for (int stage = 0; stage < ones; ++stage) thermometer[stage] = true;
    if (loop_case.bubbles && ones >= 2 && ones < kTdcStages) {
      thermometer[ones - 1] = false;
      thermometer[ones] = true;
    }
    int count = 0;
    if (cycle > 0) {
      const long falls = static_cast<long>(next_edge) - 1 - static_cast<long>(std::floor(release_phase - 0.5));
      count = static_cast<int>(((falls % 10) + 10) % 10);
    }
    for (int word = 0; word < (kTdcStages + 31) / 32; ++word) {
      uint32_t bits = 0;
      for (int bit = 0; bit < 32 && 32 * word + bit < kTdcStages; ++bit)
        if (thermometer[32 * word + bit]) bits |= 1u << bit;
      core->tdc_code[word] = bits;
    }
    core->count_code = johnson_code(count);

    // Record the DCO phase error against the aligned reference
    if (cycle == 1) aligned_phase = phase + kPhaseOffset;
    if (cycle >= 1 && cycle <= kLoopSamples) {
      const int sample = cycle - 1;
      result.true_error.push_back(aligned_phase + sample * fcw_quantised - phase);
    }

    // Release the reset and the counter together
    if (cycle == 0) {
      advance(release_time);
      release_phase = phase;
      core->rst_n = 1;
      core->eval();
    }

    // Falling FREF edge, where the core updates the bank codes
    advance(rise + 0.5 * kReferencePeriod);
    const int word = core->rootp->crevo_core__DOT__track_word;
    const int32_t error_now = static_cast<int32_t>(core->rootp->crevo_core__DOT__detector_error << 12) >> 12;
    const bool pushed_high = core->rootp->crevo_core__DOT__held_high && error_now > 0;
    const bool pushed_low = core->rootp->crevo_core__DOT__held_low && error_now < 0;
    if (cycle == 2) {
      const int64_t proportional = static_cast<int64_t>(core->rootp->crevo_core__DOT__filter__DOT__proportional_one << 28) >> 28;
      result.first_proportional_codes = proportional / 268435456.0 * core->dco_gain / 256.0;
    }
    const int32_t integral_before = static_cast<int32_t>(core->rootp->crevo_core__DOT__filter__DOT__integral);
    core->fref = 0;
    core->eval();
    if (cycle >= 2 && (pushed_high || pushed_low)) {
      ++result.rail_samples;
      if (static_cast<int32_t>(core->rootp->crevo_core__DOT__filter__DOT__integral) != integral_before)
        ++result.windup_samples;
    }
    frequency = nominal_hz + loop_case.preset_error_hz + (core->track_code - kTrackPreset) * kTrackStepHz;

    if (cycle >= 2) {
      const int sample = cycle - 2;
      if (sample >= kLoopSamples) break;
      result.track_word.push_back(word);
      const int32_t error_code = static_cast<int32_t>(core->phase_error << 12) >> 12;
      const double error_ps = error_code / 65536.0 * dco_period * 1e12;
      if (sample >= kLoopSamples - kResidualSamples) result.residual_ps += error_ps * error_ps;
      if (core->locked && result.lock_sample < 0) result.lock_sample = sample;
    }
  }
  core->final();

  result.residual_ps = std::sqrt(result.residual_ps / kResidualSamples);

  // Take the DCO phase residual about its mean, because the lock point carries
  // the fixed offset of the TDC's rounding
  double mean_error = 0.0;
  for (int sample = kLoopSamples - kResidualSamples; sample < kLoopSamples; ++sample)
    mean_error += result.true_error[sample] / kResidualSamples;
  for (int sample = kLoopSamples - kResidualSamples; sample < kLoopSamples; ++sample) {
    const double error_ps = (result.true_error[sample] - mean_error) * dco_period * 1e12;
    result.true_residual_ps += error_ps * error_ps;
  }
  result.true_residual_ps = std::sqrt(result.true_residual_ps / kResidualSamples);
  result.first_word_step = result.track_word[0] - static_cast<int>(kTrackPreset * 256.0);
  result.start_error = result.true_error[0];
  result.error_after_correction = result.true_error[3];
  return result;
}

int passed = 0;
int failed = 0;

void check(bool condition, const char *case_name, const char *what) {
  if (condition) {
    ++passed;
  } else {
    ++failed;
    std::printf("  FAIL %s: %s\n", case_name, what);
  }
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);

  const std::vector<LoopCase> cases = {
      {"fcw_30.0", 30.0, 0.0, false, 0},
      {"fcw_30.1", 30.1, 0.0, false, 0},
      {"preset_+1MHz", 30.0, 1e6, false, 0},
      {"preset_-1MHz", 30.0, -1e6, false, 0},
      {"tdc_bubbles", 30.0, 0.0, true, 0},
  };

  std::printf("%-14s %6s %12s %12s %10s %10s %12s\n", "case", "lock", "phe_rms_ps", "true_rms_ps",
              "first_step", "kick", "phase_3/0");
  uint32_t seed = 1;
  for (const LoopCase &loop_case : cases) {
    const LoopResult result = run_loop(loop_case, seed++);
    std::printf("%-14s %6d %12.2f %12.2f %10.3f %10.3f %12.3f\n", loop_case.name, result.lock_sample,
                result.residual_ps, result.true_residual_ps, result.first_word_step / 256.0,
                result.first_proportional_codes, result.error_after_correction / result.start_error);
    std::fflush(stdout);
    check(result.lock_sample >= 0, loop_case.name, "no lock within 48 cycles");
    check(result.residual_ps < kResidualLimitPs, loop_case.name, "phase error residual above 20 ps rms");
    check(result.true_residual_ps < kResidualLimitPs, loop_case.name, "DCO phase residual above 20 ps rms");
    check(result.first_proportional_codes <= kTrackHeadroom / 2, loop_case.name,
          "first proportional step takes more than half of the tracking headroom");
    check(result.first_word_step > 0 && std::fabs(result.error_after_correction) < std::fabs(result.start_error),
          loop_case.name, "first correction has the wrong sign");
  }

  // Drive the word into a rail with a DCO too slow for the tracking bank
  std::printf("tracking bank driven into its upper rail\n");
  const LoopResult rail = run_loop({"rail", 30.0, -6e6, false, 0}, 5);
  std::printf("  %d samples pushed against the rail, integrator moved in %d\n", rail.rail_samples, rail.windup_samples);
  check(rail.rail_samples > 10, "rail", "the word did not reach the rail");
  check(rail.windup_samples == 0, "rail", "the integrator winds up against the rail");

  // Change gear mid-run and compare with a run that stays in gear one
  std::printf("gear change at sample 24\n");
  const LoopResult gear_one = run_loop({"gear_one", 30.0, 0.0, false, 0}, 7);
  const LoopResult gear_two = run_loop({"gear_two", 30.0, 0.0, false, 24}, 7);
  const int jump = gear_two.track_word[24] - gear_one.track_word[24];
  const int next_step = gear_two.track_word[25] - gear_two.track_word[24];
  std::printf("  word at change %d against %d, next step %d (1/256 code)\n", gear_two.track_word[24],
              gear_one.track_word[24], next_step);
  check(jump == 0, "gear_change", "tuning word jumps at the gear change");
  check(std::abs(next_step) < 256, "gear_change", "tuning word steps by a code or more after the change");

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
