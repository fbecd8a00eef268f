// Crevo logic bench

#include "crevo/model.hpp"
#include "crevo/parameters.hpp"

#include "Vcrevo_top.h"
#include "Vcrevo_top___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

// Register addresses
constexpr std::uint8_t kControl = 0x00;
constexpr std::uint8_t kFcw = 0x04;
constexpr std::uint8_t kLock = 0x0c;
constexpr std::uint8_t kStatus = 0x14;
constexpr std::uint8_t kInvPeriod = 0x18;
constexpr std::uint8_t kDcoGain = 0x1c;
constexpr std::uint8_t kBands = 0x20;

// CONTROL values
constexpr std::uint32_t kEnable = 0x01;
constexpr std::uint32_t kFreeRun = 0x02;
constexpr std::uint32_t kHold = 0x04;
constexpr std::uint32_t kStored = 0x08;
constexpr std::uint32_t kRecentre = 0x10;
constexpr std::uint32_t kRefine = 0x20;
constexpr std::uint32_t kTdcDither = 0x40;
constexpr std::uint32_t kClosedLoop = kEnable | kRecentre | kRefine | kTdcDither;

// States and error causes as STATUS gives them
constexpr int kIdle = 0;
constexpr int kBias = 1;
constexpr int kBand = 2;
constexpr int kTdcCal = 3;
constexpr int kGainCal = 4;
constexpr int kAcquire = 5;
constexpr int kTrack = 6;
constexpr int kError = 7;
constexpr int kCauseFcw = 1;
constexpr int kCauseBandLow = 2;
constexpr int kCauseBandHigh = 3;
constexpr int kCauseHeadroom = 4;
constexpr int kCauseGain = 5;
constexpr int kCauseTimeout = 7;

constexpr double kReferenceHz = 120e6;
constexpr double kLockLimitUs = 20.0;
constexpr long kLockLimitCycles = 4800;
constexpr double kPeriodLimit = 0.0064;
constexpr long kLockCount = 64;
constexpr int kMidCode = 32;

int failures = 0;
int case_failures = 0;

void check(bool condition, const std::string &what) {
  if (condition) return;
  ++failures;
  ++case_failures;
  std::printf("  FAIL: %s\n", what.c_str());
}

void begin_case(const char *name) {
  case_failures = 0;
  std::printf("case %s\n", name);
  std::fflush(stdout);
}

void end_case(const char *name) {
  std::printf("case %s: %s\n", name, case_failures == 0 ? "pass" : "fail");
  std::fflush(stdout);
}

std::uint32_t fcw_code(double fcw) { return static_cast<std::uint32_t>(std::lround(fcw * 16777216.0)); }

double phase_error(const crevo::Model &model) {
  const std::int32_t raw = static_cast<std::int32_t>(model.top().rootp->crevo_top__DOT__detector_error << 12) >> 12;
  return raw / 65536.0;
}

int error_cause(crevo::Model &model) { return static_cast<int>((model.read(kStatus) >> 8) & 7u); }

// Scale every band point, as a DCO whose range misses the target
crevo::PlantConfig scaled_bands(double factor) {
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  for (auto &point : config.dco_points) point.second *= factor;
  return config;
}

struct Start {
  long lock_cycles = -1;
  std::set<int> states;
};

// Enable closed loop from reset and wait for the lock flag
Start cold_start(crevo::Model &model, double fcw, std::uint32_t control = kClosedLoop) {
  Start start;
  model.reset();
  model.write(kFcw, fcw_code(fcw));
  model.write(kControl, control);
  start.lock_cycles = model.run_until(
      [&](const crevo::Model &m) {
        start.states.insert(m.state());
        return m.locked() || m.error();
      },
      kLockLimitCycles);
  if (start.lock_cycles >= 0 && !model.locked()) start.lock_cycles = -1;
  return start;
}

// Count the samples in TRACK within the lock window of 1/16 cycle. A lock
// counts only once the lock count of them has passed, and a lock flag that
// rises before that is an early flag. The flag after a cycle reflects the
// samples before it, so it is checked before this cycle's sample is added.
struct LockWatch {
  long good = 0;
  long early = 0;
  bool flag = false;
  bool counted = false;

  void update(const crevo::Model &model) {
    counted = model.locked() && good >= kLockCount;
    if (model.locked() && !flag && good < kLockCount) ++early;
    flag = model.locked();
    good = model.state() == kTrack && std::fabs(phase_error(model)) < 1.0 / 16.0 ? good + 1 : 0;
  }
};

// Compare the calibration registers with the plant at the codes in use
void check_calibration(crevo::Model &model, double gain_tolerance, double period_tolerance) {
  const auto &controls = model.plant().controls();
  const auto &bands = model.plant().dco().bands();
  const double track_step = bands.tracking_step(controls.coarse, controls.acquisition, controls.tracking);
  const double true_gain = kReferenceHz / track_step;
  const double gain = model.read(kDcoGain) / 256.0;
  const double period_steps = 1.0 / (model.plant().dco().frequency() * model.plant().config().tdc_step_s);
  const double inv_period = model.read(kInvPeriod) / 65536.0;
  const double gain_error = gain / true_gain - 1.0;
  const double period_error = inv_period * period_steps - 1.0;
  std::printf("  DCO gain %.1f codes against %.1f (%+.1f %%), TDC period %.2f steps against %.2f (%+.1f %%)\n", gain,
              true_gain, 100.0 * gain_error, 1.0 / inv_period, period_steps, 100.0 * period_error);
  check(std::fabs(gain_error) < gain_tolerance, "DCO gain off by more than the tolerance");
  check(std::fabs(period_error) < period_tolerance, "TDC period off by more than the tolerance");
}

void report_start(const Start &start, const crevo::Model &model) {
  const auto &controls = model.plant().controls();
  std::printf("  lock after %.2f us at coarse %d, acquisition %d, tracking %d\n", start.lock_cycles / kReferenceHz * 1e6,
              controls.coarse, controls.acquisition, controls.tracking);
}

// Watch the lock flag over some cycles and return the largest phase error
double watch_lock(crevo::Model &model, long cycles, long &unlocked) {
  double largest = 0.0;
  for (long cycle = 0; cycle < cycles; ++cycle) {
    model.step();
    if (!model.locked()) ++unlocked;
    largest = std::max(largest, std::fabs(phase_error(model)));
  }
  return largest;
}

void case_cold_start() {
  begin_case("cold_start");
  crevo::Model model(crevo::PlantConfig::typical(), 11);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock within 40 us");
  if (start.lock_cycles >= 0) {
    report_start(start, model);
    const double lock_us = start.lock_cycles / kReferenceHz * 1e6;
    std::printf("  lock_time_us: %.2f\n", lock_us);
    check(lock_us <= kLockLimitUs, "lock time above 20 us");
    const double residual = 30.1 * kReferenceHz - model.plant().dco().bands().frequency(model.plant().controls().coarse, 8, 32);
    std::printf("  band residual at acquisition 8 and tracking 32: %+.1f MHz\n", residual * 1e-6);
    check_calibration(model, 0.10, 0.08);
    long unlocked = 0;
    const double largest = watch_lock(model, 2400, unlocked);
    std::printf("  largest phase error over 20 us after lock %.3f cycle, %ld cycles unlocked\n", largest, unlocked);
    check(unlocked == 0, "lock flag dropped after lock");
  }
  for (int state : {kBias, kBand, kTdcCal, kGainCal, kTrack})
    check(start.states.count(state) == 1, "state " + std::to_string(state) + " not visited");
  check(!model.error(), "error flag raised");
  end_case("cold_start");
}

void case_calibration_fails(const char *name, double factor, int cause, int code) {
  begin_case(name);
  crevo::Model model(scaled_bands(factor), 12);
  const Start start = cold_start(model, 30.1);
  const auto &controls = model.plant().controls();
  std::printf("  band curve scaled by %.2f, state %d, coarse %d, error %d\n", factor, model.state(), controls.coarse,
              model.error());
  check(start.lock_cycles < 0, "lock flag with a band range that misses the target");
  check(model.error() && model.state() == kError, "no ERROR");
  const int found = error_cause(model);
  std::printf("  error cause %d\n", found);
  check(found == cause, "wrong error cause");
  check(controls.coarse == code, "band search did not end on the rail");
  end_case(name);
}

void case_acquisition_headroom() {
  begin_case("acquisition_headroom");

  // Shrink the acquisition step to 1 MHz, so that it can't reach the band residual of about 14 MHz
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  config.dco_points[{17, 12, 32}] = config.dco_points[{17, 8, 32}] + 4e6;
  crevo::Model model(config, 23);
  const Start start = cold_start(model, 30.1);
  const int cause = error_cause(model);
  std::printf("  state %d, coarse %d, error cause %d\n", model.state(), model.plant().controls().coarse, cause);
  check(start.lock_cycles < 0, "lock flag with a residual beyond the acquisition bank");
  check(model.error() && cause == kCauseHeadroom, "residual beyond the acquisition headroom not flagged");
  end_case("acquisition_headroom");
}

void case_lock_timeout() {
  begin_case("lock_timeout");

  // Add 14 ps of TDC noise, about 0.05 cycle, so that 64 quiet cycles in a row never come
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  config.tdc_noise_s = 14e-12;
  crevo::Model model(config, 24);
  model.reset();
  model.write(kFcw, fcw_code(30.1));
  model.write(kControl, kClosedLoop);
  long acquire = -1;
  long flagged = -1;
  for (long cycle = 0; cycle < kLockLimitCycles && flagged < 0; ++cycle) {
    model.step();
    if (acquire < 0 && model.state() == kAcquire) acquire = cycle;
    if (model.error()) flagged = cycle;
  }
  const int cause = error_cause(model);
  const double after_us = acquire >= 0 && flagged >= 0 ? (flagged - acquire) / kReferenceHz * 1e6 : -1.0;
  std::printf("  error cause %d, %.2f us after ACQUIRE began\n", cause, after_us);
  check(cause == kCauseTimeout, "no lock timeout");
  check(after_us > 9.9 && after_us < 10.2, "timeout not 10 us after ACQUIRE began");
  end_case("lock_timeout");
}

void case_fcw_out_of_range() {
  begin_case("fcw_out_of_range");
  for (double fcw : {30.8, 29.2, 30.68, 29.32, 30.66, 29.34}) {
    crevo::Model model(crevo::PlantConfig::typical(), 13);
    std::set<int> states;
    bool bias = false;
    model.reset();
    model.write(kFcw, fcw_code(fcw));
    model.write(kControl, kClosedLoop);
    model.run_until(
        [&](const crevo::Model &m) {
          states.insert(m.state());
          bias = bias || m.plant().controls().bias_en;
          return false;
        },
        400);
    const int cause = error_cause(model);
    const bool legal = fcw > 29.3334 && fcw < 30.6666;
    std::printf("  FCW %.2f: state %d, error cause %d, band search %s, bias %s\n", fcw, model.state(), cause,
                states.count(kBand) ? "run" : "not run", bias ? "on" : "off");
    if (legal) {
      check(!model.error(), "error on a legal FCW");
    } else {
      check(model.error() && cause == kCauseFcw, "FCW out of range not flagged");
      check(states.count(kBand) == 0 && !bias, "band search or bias started on an illegal FCW");
    }
  }
  end_case("fcw_out_of_range");
}

void case_fcw_steps() {
  begin_case("fcw_steps");
  crevo::Model model(crevo::PlantConfig::typical(), 14);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock before the steps");
  if (start.lock_cycles >= 0) {
    model.run(600);
    const double step = 4e6 / kReferenceHz;
    double fcw = 30.1;
    for (double change : {step, -step, -step, step}) {
      fcw += change;
      model.write(kFcw, fcw_code(fcw));
      long unlocked = 0;
      const double largest = watch_lock(model, 1200, unlocked);
      std::printf("  FCW step %+.1f MHz to %.4f: largest phase error %.3f cycle, %ld cycles unlocked, state %d\n",
                  change * kReferenceHz * 1e-6, fcw, largest, unlocked, model.state());
      check(unlocked == 0, "lock flag dropped by a 4 MHz FCW step");
    }
    check(!model.lock_lost(), "lock_lost set");
  }
  end_case("fcw_steps");
}

void case_fcw_beyond_tracking() {
  begin_case("fcw_beyond_tracking");
  crevo::Model model(crevo::PlantConfig::typical(), 15);
  const Start start = cold_start(model, 29.5);
  check(start.lock_cycles >= 0, "no lock at 29.5");
  if (start.lock_cycles >= 0) {
    model.run(300);
    for (double fcw : {30.5, 29.5}) {
      std::set<int> states;
      model.write(kFcw, fcw_code(fcw));
      bool left_track = false;
      long first_flag = -1;
      long count = 0;
      LockWatch watch;
      const long cycles = model.run_until(
          [&](const crevo::Model &m) {
            ++count;
            states.insert(m.state());
            left_track = left_track || m.state() != kTrack;
            if (!left_track) return false;
            watch.update(m);
            if (first_flag < 0 && m.locked()) first_flag = count;
            return watch.counted || m.error();
          },
          kLockLimitCycles);
      const bool relocked = cycles >= 0 && watch.counted;
      std::printf("  FCW to %.1f: first lock flag after %.2f us, %ld early rises before %ld good samples in TRACK\n", fcw,
                  first_flag >= 0 ? first_flag / kReferenceHz * 1e6 : -1.0, watch.early, kLockCount);
      check(watch.early == 0, "lock flag rose before the lock count of good samples in TRACK");
      const double target = fcw * kReferenceHz;

      // Average the DCO over the dither and the loop's kicks
      double mean = 0.0;
      for (int cycle = 0; cycle < 240; ++cycle) {
        model.step();
        mean += model.plant().dco().frequency() / 240;
      }
      const double offset = mean - target;
      std::printf("  FCW to %.1f: band search %s, TDC_CAL %s, GAIN_CAL %s, relock after %.2f us, DCO %+.2f MHz off over the next 2 us\n",
                  fcw, states.count(kBand) ? "run" : "not run", states.count(kTdcCal) ? "run" : "not run",
                  states.count(kGainCal) ? "run" : "not run", relocked ? cycles / kReferenceHz * 1e6 : -1.0,
                  offset * 1e-6);
      check(states.count(kBand) && states.count(kTdcCal) && states.count(kGainCal),
            "FCW change past the tracking bank did not repeat the search and calibrations");
      check(relocked && cycles <= kLockLimitCycles / 2, "no relock within 20 us");
      check(std::fabs(offset) < 1e6, "DCO more than 1 MHz off the new FCW");
      model.run(300);
    }
  }
  end_case("fcw_beyond_tracking");
}

void case_hold() {
  begin_case("hold");
  crevo::Model model(crevo::PlantConfig::typical(), 16);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock before hold");
  if (start.lock_cycles >= 0) {
    model.run(500);

    // Average the tracking word and the DCO while locked
    const int samples = 512;
    double locked_word = 0.0;
    double locked_hz = 0.0;
    for (int cycle = 0; cycle < samples; ++cycle) {
      model.step();
      locked_word += model.top().rootp->crevo_top__DOT__loop_word / 256.0 / samples;
      locked_hz += model.plant().dco().frequency() / samples;
    }

    // Average the tracking code and the DCO in hold
    model.write(kControl, kClosedLoop | kHold);
    const crevo::Controls entry = model.plant().controls();
    bool banks_held = true;
    int lowest = 63;
    int highest = 0;
    double held_code = 0.0;
    double held_hz = 0.0;
    for (int cycle = 0; cycle < samples; ++cycle) {
      model.step();
      const crevo::Controls &controls = model.plant().controls();
      banks_held = banks_held && controls.coarse == entry.coarse && controls.acquisition == entry.acquisition;
      lowest = std::min(lowest, controls.tracking);
      highest = std::max(highest, controls.tracking);
      held_code += static_cast<double>(controls.tracking) / samples;
      held_hz += model.plant().dco().frequency() / samples;
    }
    std::printf("  locked mean word %.3f, mean code in hold %.3f within %d to %d, DCO %+.1f ppm against the locked mean\n",
                locked_word, held_code, lowest, highest, 1e6 * (held_hz / locked_hz - 1.0));
    check(banks_held, "coarse or acquisition code moved in hold");
    check(highest - lowest <= 1, "tracking code in hold wider than one step");
    // Allow 0.1 code (about 15 kHz). The dither's rounding and the loop's wander
    // leave a few hundredths, and a frozen code sits up to one code off.
    check(std::fabs(held_code - locked_word) < 0.1, "mean tracking code in hold more than 0.1 code off the locked mean word");

    // Leave hold
    const double drifted = phase_error(model);
    model.write(kControl, kClosedLoop);
    std::vector<double> after;
    for (int cycle = 0; cycle < 8; ++cycle) {
      model.step();
      after.push_back(phase_error(model));
    }
    double largest = 0.0;
    for (double value : after) largest = std::max(largest, std::fabs(value));
    std::printf("  phase error %.3f cycle before leaving, largest %.3f over 8 cycles after\n", drifted, largest);
    check(largest < 1.0 / 16.0, "phase error after hold above 1/16 cycle");
    long unlocked = 0;
    watch_lock(model, 200, unlocked);
    check(unlocked == 0 && model.locked(), "lock flag dropped after hold");
  }
  end_case("hold");
}

void case_fref_delay() {
  begin_case("fref_delay");
  crevo::Model model(crevo::PlantConfig::typical(), 17);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock before the delay");
  if (start.lock_cycles >= 0) {
    model.run(1500);
    const double period = 1.0 / (30.1 * kReferenceHz);
    double delay = 0.0;
    double total = 0.0;
    const int trials = 4;
    for (int trial = 0; trial < trials; ++trial) {
      // Compare with the sample one FCW pattern (ten cycles) earlier
      std::vector<double> history;
      for (int cycle = 0; cycle < 10; ++cycle) {
        model.step();
        history.push_back(phase_error(model));
      }
      delay += 0.1 * period;
      model.plant().set_reference_delay(delay);
      model.step();
      const double change = phase_error(model) - history.front();
      std::printf("  trial %d: phase error moved by %+.3f cycle\n", trial, change);
      check(change > -0.16 && change < -0.04, "0.1-cycle FREF delay did not lower the phase error by 0.1 cycle");
      total += change;
      model.run(600);
    }
    std::printf("  mean change %+.3f cycle\n", total / trials);
    check(total / trials > -0.13 && total / trials < -0.07, "mean change not within 0.03 of -0.1 cycle");
  }
  end_case("fref_delay");
}

void case_integrator_hold() {
  begin_case("integrator_hold");
  crevo::Model model(crevo::PlantConfig::typical(), 18);
  const Start start = cold_start(model, 30.1, kEnable | kRefine);
  check(start.lock_cycles >= 0, "no lock before the drift");
  if (start.lock_cycles >= 0) {
    model.run(500);

    // Slow the DCO against the reference by 8 MHz, as a falling reference delay
    const double period = 1.0 / kReferenceHz;
    const double rate = 8e6 / (30.1 * kReferenceHz);
    double delay = 0.0;
    int pushed = 0;
    int wound = 0;
    auto &root = *model.top().rootp;
    bool pushing = false;
    std::int32_t integral = static_cast<std::int32_t>(root.crevo_top__DOT__filter__DOT__integral);
    for (int cycle = 0; cycle < 400; ++cycle) {
      delay -= rate * period;
      model.plant().set_reference_delay(delay);
      model.step();
      const std::int32_t now = static_cast<std::int32_t>(root.crevo_top__DOT__filter__DOT__integral);
      if (pushing) {
        ++pushed;
        if (now != integral) ++wound;
      }
      integral = now;
      pushing = (root.crevo_top__DOT__held_high && phase_error(model) > 0) ||
                (root.crevo_top__DOT__held_low && phase_error(model) < 0);
    }
    std::printf("  %d samples pushed against the rail, integrator moved in %d, tracking code %d, lock %d, lock_lost %d\n",
                pushed, wound, model.plant().controls().tracking, model.locked(), model.lock_lost());
    check(pushed > 10, "the tracking word did not reach the rail");
    check(wound == 0, "the integrator winds up against the rail");
    check(!model.locked() && model.lock_lost(), "lock flag kept at the rail");
  }
  end_case("integrator_hold");
}

// Name a period case by its FCW and noise
std::string period_case(double fcw, bool noisy) {
  char name[64];
  std::snprintf(name, sizeof name, "tdc_period_%.4f_%s", fcw, noisy ? "noise" : "quiet");
  return name;
}

// Take a period just under 23 steps, which the CAL = 1 reading alone puts at
// 24 steps, from the open-loop sweep in TDC_CAL and refine it in TRACK, with or
// without the plant's noise. Within 1/2048 of an integer FCW the swept figure
// must stay as it is.
void case_tdc_period(double fcw, bool noisy) {
  const std::string name = period_case(fcw, noisy);
  const double distance = std::fabs(fcw - std::round(fcw));
  const bool refinable = distance >= 1.0 / 2048.0;
  begin_case(name.c_str());
  const double period = 1.0 / (fcw * kReferenceHz);
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  config.tdc_step_s = period / 22.97;
  crevo::Model model(config, 19);
  model.plant().set_noise(noisy);

  // Read TDC_CAL's result once GAIN_CAL is over, well after it was written
  std::uint32_t raw = 0;
  model.on_cycle = [&](const crevo::Model &m) {
    if (m.state() == kAcquire && raw == 0) raw = m.top().rootp->crevo_top__DOT__inv_period;
  };
  const Start start = cold_start(model, fcw);
  check(start.lock_cycles >= 0, "no lock");
  if (start.lock_cycles >= 0) {
    const double period_steps = 1.0 / (model.plant().dco().frequency() * config.tdc_step_s);
    const double calibrated = raw / 65536.0 * period_steps - 1.0;
    std::printf("  true period %.3f steps, TDC_CAL gave %.3f steps (%+.2f %%)\n", period_steps, 65536.0 / raw,
                100.0 * calibrated);
    check(std::fabs(calibrated) < kPeriodLimit, "TDC_CAL period more than 0.64 % off");

    // Count the updates over the windows that follow
    int updates = 0;
    model.on_cycle = [&](const crevo::Model &m) { updates += m.top().rootp->crevo_top__DOT__inv_period_load; };

    // Watch fractions within 1/256 of an integer for longer, because there every
    // window after the dithered ones is taken as well
    long unlocked = 0;
    double largest = watch_lock(model, 17000, unlocked);
    if (distance < 1.0 / 256.0) {
      std::printf("  %+.2f %% after 17000 cycles\n", 100.0 * (model.read(kInvPeriod) / 65536.0 * period_steps - 1.0));
      largest = std::max(largest, watch_lock(model, 223000, unlocked));
    }
    model.on_cycle = nullptr;
    const double refined = model.read(kInvPeriod) / 65536.0;
    const double error = refined * period_steps - 1.0;
    std::printf("  refined to %.3f steps (%+.2f %%) in %d updates, largest error %.3f cycle, %ld cycles unlocked\n",
                1.0 / refined, 100.0 * error, updates, largest, unlocked);
    check(std::fabs(error) < kPeriodLimit, "period more than 0.64 % off after the refinement");
    if (!refinable) {
      check(updates == 0 && model.read(kInvPeriod) == raw, "swept figure replaced within 1/2048 of an integer FCW");
    }
    check(unlocked == 0, "lock flag dropped during refinement");
  }
  end_case(name.c_str());
}

// Start with a CAL path 34 ps longer than the FREF path, as in the plant fitted
// at tt, where TDC_CAL reads about 12 % long and the fractional error at FCW 30.65
// stays above the lock window until the refinement has run
void case_tdc_cal_offset() {
  begin_case("tdc_cal_offset");
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  config.tdc_cal_zero_s = -34e-12;
  crevo::Model model(config, 23);
  std::uint32_t raw = 0;
  model.on_cycle = [&](const crevo::Model &m) {
    if (m.state() == kAcquire && raw == 0) raw = m.top().rootp->crevo_top__DOT__inv_period;
  };
  const Start start = cold_start(model, 30.65);
  model.on_cycle = nullptr;
  check(start.lock_cycles >= 0, "no lock");
  if (start.lock_cycles >= 0) {
    report_start(start, model);
    const double period_steps = 1.0 / (model.plant().dco().frequency() * config.tdc_step_s);
    std::printf("  true period %.3f steps, TDC_CAL gave %.3f steps (%+.2f %%)\n", period_steps, 65536.0 / raw,
                100.0 * (raw / 65536.0 * period_steps - 1.0));
    check(start.lock_cycles / kReferenceHz * 1e6 < kLockLimitUs, "lock later than 20 us");
    long unlocked = 0;
    watch_lock(model, 17000, unlocked);
    const double error = model.read(kInvPeriod) / 65536.0 * period_steps - 1.0;
    std::printf("  refined to %.3f steps (%+.2f %%), %ld cycles unlocked\n", 65536.0 / model.read(kInvPeriod),
                100.0 * error, unlocked);
    check(std::fabs(error) < 0.01, "refined period more than 1 % off");
    check(unlocked == 0, "lock flag dropped during refinement");
  }
  end_case("tdc_cal_offset");
}

// Cold start at FCW 30.65 on the plant that the model bench fitted at tt, where
// TDC_CAL is 11 % off and the lock comes only after the refinement's first window
void case_tt_plant() {
  begin_case("tt_plant_30.65");
  crevo::PlantConfig config;
  try {
    config = crevo::PlantConfig::from(crevo::Parameters::load("tests/cases/logic/plant_tt.params"));
  } catch (const std::exception &caught) {
    check(false, std::string("plant file not read: ") + caught.what());
    end_case("tt_plant_30.65");
    return;
  }
  crevo::Model model(config, 24);
  std::uint32_t raw = 0;
  model.on_cycle = [&](const crevo::Model &m) {
    if (m.state() == kAcquire && raw == 0) raw = m.top().rootp->crevo_top__DOT__inv_period;
  };
  const Start start = cold_start(model, 30.65);
  model.on_cycle = nullptr;
  check(start.lock_cycles >= 0, "no lock");
  if (start.lock_cycles >= 0) {
    report_start(start, model);
    const double period_steps = 1.0 / (model.plant().dco().frequency() * config.tdc_step_s);
    std::printf("  true period %.3f steps, TDC_CAL gave %.3f steps (%+.2f %%)\n", period_steps, 65536.0 / raw,
                100.0 * (raw / 65536.0 * period_steps - 1.0));
    long unlocked = 0;
    watch_lock(model, 17000, unlocked);
    const double error = model.read(kInvPeriod) / 65536.0 * period_steps - 1.0;
    std::printf("  refined to %.3f steps (%+.2f %%), %ld cycles unlocked\n", 65536.0 / model.read(kInvPeriod),
                100.0 * error, unlocked);
    check(std::fabs(error) < 0.01, "refined period more than 1 % off");
    check(unlocked == 0, "lock flag dropped after lock");
  }
  end_case("tt_plant_30.65");
}

// Cold start on a plant that the model bench fitted at one corner, where the
// CAL = 1 reading alone is several percent off and the sweep sets the period.
// At tt the case covers FCWs near and at an integer. At ss one TDC step (18 ps)
// is more than the lock window of 1/16 cycle, and FCW 29.5 and 30.5 lie close
// to half an acquisition step between two codes.
void case_fitted_plant(const char *corner, double fcw, bool noisy, std::uint64_t seed) {
  char name[64];
  std::snprintf(name, sizeof name, "%s_plant_%.4f_%s", corner, fcw, noisy ? "noise" : "quiet");
  begin_case(name);
  crevo::PlantConfig config;
  const std::string file = std::string("tests/cases/logic/plant_") + corner + ".params";
  try {
    config = crevo::PlantConfig::from(crevo::Parameters::load(file));
  } catch (const std::exception &caught) {
    check(false, std::string("plant file not read: ") + caught.what());
    end_case(name);
    return;
  }
  crevo::Model model(config, seed);
  model.plant().set_noise(noisy);
  const Start start = cold_start(model, fcw);
  check(start.lock_cycles >= 0, "no lock");
  if (start.lock_cycles >= 0) {
    report_start(start, model);
    check(start.lock_cycles / kReferenceHz * 1e6 < kLockLimitUs, "lock later than 20 us");
    long unlocked = 0;
    const double largest = watch_lock(model, 17000, unlocked);
    const double period_steps = 1.0 / (fcw * kReferenceHz * config.tdc_step_s);
    const double error = model.read(kInvPeriod) / 65536.0 * period_steps - 1.0;
    std::printf("  period %.3f steps against %.3f (%+.2f %%) after 17000 cycles, largest error %.3f cycle, %ld cycles unlocked\n",
                65536.0 / model.read(kInvPeriod), period_steps, 100.0 * error, largest, unlocked);
    check(std::fabs(error) < kPeriodLimit, "period more than 0.64 % off");
    check(unlocked == 0, "lock flag dropped after lock");
  } else {
    std::printf("  state %d, error cause %d\n", model.state(), error_cause(model));
  }
  end_case(name);
}

void case_thermal_drift() {
  begin_case("thermal_drift");
  crevo::Model model(crevo::PlantConfig::typical(), 20);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock before the drift");
  if (start.lock_cycles >= 0) {
    model.run(500);
    const int acq_before = model.plant().controls().acquisition;

    // Ramp the DCO 10 MHz down against the reference over 50 us, as a reference delay
    const double period = 1.0 / kReferenceHz;
    const long ramp = 6000;
    double delay = 0.0;
    long unlocked = 0;
    int lowest = 63;
    int highest = 0;
    for (long cycle = 0; cycle < ramp + 1200; ++cycle) {
      const double offset = -10e6 * std::min(1.0, static_cast<double>(cycle) / ramp);
      delay += offset / (30.1 * kReferenceHz) * period;
      model.plant().set_reference_delay(delay);
      model.step();
      if (!model.locked()) ++unlocked;
      lowest = std::min(lowest, model.plant().controls().tracking);
      highest = std::max(highest, model.plant().controls().tracking);
    }
    const int acq_after = model.plant().controls().acquisition;
    std::printf("  acquisition code %d to %d, tracking code within %d to %d, %ld cycles unlocked\n", acq_before, acq_after,
                lowest, highest, unlocked);
    check(acq_after >= acq_before + 2, "acquisition bank did not step up with the drift");
    check(lowest > 0 && highest < 63, "tracking code reached a rail");
    check(unlocked == 0 && !model.lock_lost(), "lock flag dropped during the drift");
  }
  end_case("thermal_drift");
}

void case_free_run() {
  begin_case("free_run");
  crevo::Model model(crevo::PlantConfig::typical(), 21);
  model.reset();
  model.write(kBands, (static_cast<std::uint32_t>(40.5 * 256) << 16) | (3u << 8) | 5u);
  model.write(kControl, kEnable | kFreeRun);
  model.run(4);
  double sum = 0.0;
  bool steady = true;
  for (int cycle = 0; cycle < 64; ++cycle) {
    model.step();
    const auto &controls = model.plant().controls();
    sum += controls.tracking;
    steady = steady && controls.coarse == 5 && controls.acquisition == 3 && controls.bias_en && model.state() == kIdle;
  }
  std::printf("  coarse 5, acquisition 3 %s, mean tracking code %.2f\n", steady ? "held" : "not held", sum / 64);
  check(steady, "free run codes or bias not taken from the registers");
  check(std::fabs(sum / 64 - 40.5) < 0.05, "dithered tracking code does not average 40.5");
  check(!model.error(), "error in free run");
  end_case("free_run");
}

void case_tdc_dither() {
  begin_case("tdc_dither");
  crevo::Model model(crevo::PlantConfig::typical(), 23);
  model.reset();
  const bool enabled = model.read(kControl) & kTdcDither;
  int previous = model.plant().controls().tdc_dither;
  bool counting = true;
  for (int cycle = 0; cycle < 8; ++cycle) {
    model.step();
    const int word = model.plant().controls().tdc_dither;
    counting = counting && word == ((previous + 1) & 3);
    previous = word;
  }
  model.write(kControl, kClosedLoop & ~kTdcDither);
  model.run(2);
  bool held = true;
  for (int cycle = 0; cycle < 8; ++cycle) {
    model.step();
    held = held && model.plant().controls().tdc_dither == 0;
  }
  std::printf("  enable after reset %d, word counts every cycle %s, held at 0 when disabled %s\n", enabled,
              counting ? "yes" : "no", held ? "yes" : "no");
  check(enabled, "start dither is off after reset");
  check(counting, "start dither word does not count FREF cycles");
  check(held, "start dither word is not held at 0 when disabled");
  end_case("tdc_dither");
}

void case_stored_relock() {
  begin_case("stored_relock");
  crevo::Model model(crevo::PlantConfig::typical(), 22);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock on the cold start");
  if (start.lock_cycles >= 0) {
    model.run(200);
    model.write(kControl, 0);
    model.run(20);
    std::set<int> states;
    model.write(kControl, kClosedLoop | kStored);
    long first_flag = -1;
    long count = 0;
    LockWatch watch;
    const long cycles = model.run_until(
        [&](const crevo::Model &m) {
          ++count;
          states.insert(m.state());
          watch.update(m);
          if (first_flag < 0 && m.locked()) first_flag = count;
          return watch.counted || m.error();
        },
        kLockLimitCycles);
    std::printf("  first lock flag after %.2f us, %ld early rises before %ld good samples in TRACK\n",
                first_flag >= 0 ? first_flag / kReferenceHz * 1e6 : -1.0, watch.early, kLockCount);
    std::printf("  relock from the stored calibration after %.2f us, band search %s\n",
                cycles >= 0 && watch.counted ? cycles / kReferenceHz * 1e6 : -1.0, states.count(kBand) ? "run" : "not run");
    check(watch.early == 0, "lock flag rose before the lock count of good samples in TRACK");
    check(cycles >= 0 && watch.counted, "no relock from the stored calibration");
    check(states.count(kBand) == 0 && states.count(kTdcCal) == 0, "stored start ran a calibration");
  }
  end_case("stored_relock");
}

// Weaken the tracking bank to a sixth of its step, as a stuck or weak top bit
// would, so that GAIN_CAL's span at codes 16 and 48 is far below nominal
void case_weak_tracking_bank() {
  begin_case("weak_tracking_bank");
  crevo::PlantConfig config = crevo::PlantConfig::typical();
  const double low = config.dco_points.at({17, 11, 16});
  const double high = config.dco_points.at({17, 11, 48});
  config.dco_points[{17, 11, 48}] = low + (high - low) / 6.0;
  crevo::Model model(config, 27);
  const Start start = cold_start(model, 30.1);
  const int cause = error_cause(model);
  std::printf("  tracking step %.1f kHz, state %d, error cause %d, ACQUIRE %s\n",
              model.plant().dco().bands().tracking_step(17, 11, 32) * 1e-3, model.state(), cause,
              start.states.count(kAcquire) ? "run" : "not run");
  check(start.lock_cycles < 0, "lock flag with a weak tracking bank");
  check(model.error() && cause == kCauseGain, "weak tracking bank not flagged with the gain cause");
  check(start.states.count(kGainCal) == 1 && start.states.count(kAcquire) == 0, "ERROR not raised by GAIN_CAL");
  end_case("weak_tracking_bank");
}

// Lock from the stored codes at an acquisition code next to a rail with the
// tracking word past a re-centring threshold, and write FCW so that the
// register takes it at the edge of the re-centring step. The FCW step needs one
// more acquisition code the same way, which the bank no longer has.
void case_recentre_fcw_write(int acquisition) {
  char name[64];
  std::snprintf(name, sizeof name, "recentre_fcw_write_%d", acquisition);
  begin_case(name);
  const bool upward = acquisition > 7;
  crevo::Model model(crevo::PlantConfig::typical(), 28);
  const Start start = cold_start(model, 30.1);
  check(start.lock_cycles >= 0, "no lock on the cold start");
  if (start.lock_cycles < 0) {
    end_case(name);
    return;
  }

  // Restart from the stored codes
  const int coarse = model.plant().controls().coarse;
  const int tracking = upward ? 58 : 5;
  const double fcw = model.plant().dco().bands().frequency(coarse, acquisition, tracking) / kReferenceHz;
  const double new_fcw = fcw + (upward ? 6e6 : -6e6) / kReferenceHz;
  model.write(kControl, 0);
  model.run(20);
  model.write(kBands, (static_cast<std::uint32_t>(tracking * 256) << 16) | (static_cast<std::uint32_t>(acquisition) << 8) |
                          static_cast<std::uint32_t>(coarse));
  model.write(kFcw, fcw_code(fcw));
  model.write(kControl, kClosedLoop | kStored);

  // Hold the bus in its setup phase and enable the access in the cycle before
  // the sequencer's re-centring step at this acquisition code
  auto &top = model.top();
  auto &root = *top.rootp;
  top.psel = 1;
  top.penable = 0;
  top.pwrite = 1;
  top.paddr = kFcw;
  top.pwdata = fcw_code(new_fcw);
  LockWatch watch;
  bool written = false;
  for (long cycle = 0; cycle < kLockLimitCycles && !written && !model.error(); ++cycle) {
    model.step();
    watch.update(model);
    const int word_code = root.crevo_top__DOT__loop_word >> 8;
    const bool due = root.crevo_top__DOT__sequencer__DOT__current == kTrack && root.crevo_top__DOT__sequencer__DOT__step == 1 &&
                     root.crevo_top__DOT__sequencer__DOT__cooldown == 0 && root.crevo_top__DOT__sequencer__DOT__acq_pending == 0 &&
                     root.crevo_top__DOT__sequencer__DOT__fcw_active == root.crevo_top__DOT__fcw &&
                     (upward ? word_code >= 56 : word_code <= 7);
    if (due && model.plant().controls().acquisition == acquisition) {
      top.penable = 1;
      model.step();
      watch.update(model);
      written = true;
    }
  }
  top.psel = 0;
  top.penable = 0;
  top.pwrite = 0;
  top.eval();
  check(written, "no re-centring step at this acquisition code");
  if (!written) {
    end_case(name);
    return;
  }

  // Follow the acquisition code and wait for the flag to drop and a counted lock
  int previous = model.plant().controls().acquisition;
  int largest_jump = 0;
  bool dropped = !model.locked();
  std::set<int> states;
  const long cycles = model.run_until(
      [&](const crevo::Model &m) {
        const int code = m.plant().controls().acquisition;
        if (m.state() == kTrack) largest_jump = std::max(largest_jump, std::abs(code - previous));
        previous = code;
        states.insert(m.state());
        watch.update(m);
        dropped = dropped || !m.locked();
        return (dropped && watch.counted) || m.error();
      },
      kLockLimitCycles);
  const bool relocked = cycles >= 0 && watch.counted;
  double mean = 0.0;
  for (int cycle = 0; cycle < 240; ++cycle) {
    model.step();
    mean += model.plant().dco().frequency() / 240;
  }
  const double offset = mean - new_fcw * kReferenceHz;
  std::printf("  FCW %.4f to %.4f at acquisition code %d: largest code change in TRACK %d, band search %s, lock after %.2f us, DCO %+.2f MHz off\n",
              fcw, new_fcw, acquisition, largest_jump, states.count(kBand) ? "run" : "not run",
              relocked ? cycles / kReferenceHz * 1e6 : -1.0, offset * 1e-6);
  check(largest_jump <= 1, "acquisition code jumped by more than one in a cycle");
  check(relocked && cycles <= kLockLimitCycles / 2, "no lock within 20 us of the FCW write");
  check(watch.early == 0, "lock flag rose before the lock count of good samples in TRACK");
  check(std::fabs(offset) < 1e6, "DCO more than 1 MHz off the new FCW");
  end_case(name);
}

// Go from free run with a stored tracking word away from mid to closed loop.
// The band search ends at mid word, so TRACK must start from there with
// ACQUIRE's offset, and not from the stored word.
void case_free_run_to_closed_loop(double stored_word) {
  char name[64];
  std::snprintf(name, sizeof name, "free_run_to_closed_loop_%.1f", stored_word);
  begin_case(name);
  crevo::Model model(crevo::PlantConfig::typical(), 29);
  model.reset();
  model.write(kFcw, fcw_code(30.1));
  model.write(kBands, (static_cast<std::uint32_t>(stored_word * 256) << 16) | (8u << 8) | 16u);
  model.write(kControl, kEnable | kFreeRun);
  model.run(200);
  model.write(kControl, kClosedLoop);

  // Read the preset and the DCO a few cycles into TRACK, once the codes of its first step apply
  auto &root = *model.top().rootp;
  long in_track = 0;
  int preset = -1;
  double entry_offset = 0.0;
  LockWatch watch;
  std::set<int> states;
  const long cycles = model.run_until(
      [&](const crevo::Model &m) {
        states.insert(m.state());
        in_track = m.state() == kTrack ? in_track + 1 : 0;
        if (in_track == 3 && preset < 0) {
          preset = root.crevo_top__DOT__preset_word;
          entry_offset = m.plant().dco().frequency() - 30.1 * kReferenceHz;
        }
        watch.update(m);
        return watch.counted || m.error();
      },
      kLockLimitCycles);
  const bool locked = cycles >= 0 && watch.counted;
  std::printf("  stored word %.1f: TRACK preset %.2f, DCO %+.2f MHz off at TRACK entry, lock after %.2f us\n", stored_word,
              preset / 256.0, entry_offset * 1e-6, locked ? cycles / kReferenceHz * 1e6 : -1.0);
  check(states.count(kBand) == 1, "no band search after free run");
  check(preset == kMidCode * 256, "TRACK after a band search did not start from mid word");
  check(std::fabs(entry_offset) < 1e6, "DCO more than 1 MHz off at TRACK entry");
  check(locked && cycles <= kLockLimitCycles / 2, "no lock within 20 us");
  end_case(name);
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);

  // Run every case, or those whose names start with an argument
  std::vector<std::string> wanted;
  for (int index = 1; index < argc; ++index)
    if (argv[index][0] != '+') wanted.emplace_back(argv[index]);
  std::set<std::string> matched;
  const auto run = [&](const std::string &name, const std::function<void()> &body) {
    bool chosen = wanted.empty();
    for (const std::string &prefix : wanted)
      if (name.compare(0, prefix.size(), prefix) == 0) {
        matched.insert(prefix);
        chosen = true;
      }
    if (chosen) body();
  };

  try {
    run("cold_start", case_cold_start);
    run("calibration_fails_low", [] { case_calibration_fails("calibration_fails_low", 1.15, kCauseBandLow, 0); });
    run("calibration_fails_high", [] { case_calibration_fails("calibration_fails_high", 0.88, kCauseBandHigh, 31); });
    run("acquisition_headroom", case_acquisition_headroom);
    run("lock_timeout", case_lock_timeout);
    run("fcw_out_of_range", case_fcw_out_of_range);
    run("fcw_steps", case_fcw_steps);
    run("fcw_beyond_tracking", case_fcw_beyond_tracking);
    run("hold", case_hold);
    run("fref_delay", case_fref_delay);
    run("integrator_hold", case_integrator_hold);
    // Refine the period at short-repeat, slow and near-integer fractions, the last two unrefined
    for (double fcw : {30.1, 30.25, 30.5, 30.0137, 30.1037, 29.4, 30.6, 29.6667, 30.004, 30.002, 29.999, 29.9995, 30.0002,
                       30.0})
      for (bool noisy : {true, false}) run(period_case(fcw, noisy), [=] { case_tdc_period(fcw, noisy); });
    run("tdc_cal_offset", case_tdc_cal_offset);
    run("tt_plant", case_tt_plant);
    // Take the ss plant with the model bench's seed, with which FCW 29.5 first failed to lock
    const std::vector<std::pair<const char *, std::vector<double>>> fitted = {{"tt", {30.0002, 30.0}},
                                                                             {"ss", {29.5, 30.0, 30.5}}};
    for (const auto &plant : fitted)
      for (double fcw : plant.second)
        for (bool noisy : {true, false}) {
          char name[64];
          std::snprintf(name, sizeof name, "%s_plant_%.4f_%s", plant.first, fcw, noisy ? "noise" : "quiet");
          const std::uint64_t seed = std::string(plant.first) == "ss" ? 1 : 25;
          run(name, [=] { case_fitted_plant(plant.first, fcw, noisy, seed); });
        }
    run("thermal_drift", case_thermal_drift);
    run("free_run", case_free_run);
    run("stored_relock", case_stored_relock);
    run("tdc_dither", case_tdc_dither);
    run("weak_tracking_bank", case_weak_tracking_bank);
    for (int acquisition : {14, 1})
      run("recentre_fcw_write_" + std::to_string(acquisition), [=] { case_recentre_fcw_write(acquisition); });
    for (double word : {0.0, 40.5, 63.0}) {
      char name[64];
      std::snprintf(name, sizeof name, "free_run_to_closed_loop_%.1f", word);
      run(name, [=] { case_free_run_to_closed_loop(word); });
    }
  } catch (const std::exception &caught) {
    std::printf("logic bench stopped: %s\n", caught.what());
    return 2;
  }

  // Fail on a name that chose no case
  for (const std::string &prefix : wanted)
    if (matched.count(prefix) == 0) {
      std::printf("  FAIL: no case named %s\n", prefix.c_str());
      ++failures;
    }
  std::printf("failures = %d\n", failures);
  return failures == 0 ? 0 : 1;
}
