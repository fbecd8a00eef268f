// crevo_core's settling run

#include "crevo/core_loop.hpp"
#include "crevo/options.hpp"
#include "crevo/parameters.hpp"
#include "crevo/plant.hpp"

#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace {

using namespace crevo;

// The transistor settling run's start, cycle by cycle
int settle(const PlantConfig &config, Options &options) {
  options.check_all_used({"fcw", "inverse_period", "dco_gain", "track_preset", "coarse", "acq", "offset", "lock_count",
                          "gear_cycles", "cycles", "release_cycles", "start_phase", "reference_delay_ps"});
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
  PlantConfig started = config;
  started.dco_start_phase = options.number("start_phase", -1.0);
  CoreLoop loop(started, settings, 1, options.number("release_cycles", 1.75));
  loop.plant().set_noise(false);

  // Move each FREF edge as the transistor run's own edges moved, the last value holding
  const auto delays = options.list("reference_delay_ps", {0.0});
  std::printf("cycle,edge_error_cycles,logic_error_cycles,track_word,locked\n");
  const double fcw = std::round(settings.fcw * 16777216.0) / 16777216.0;
  for (long cycle = 0; cycle < cycles; ++cycle) {
    loop.plant().set_reference_delay(delays[std::min<std::size_t>(cycle, delays.size() - 1)] * 1e-12);
    loop.step();
    const auto &measurement = loop.plant().last();
    std::printf("%ld,%.6f,%.6f,%.4f,%d\n", measurement.cycle, fcw * measurement.cycle - measurement.fref_phase,
                loop.phase_error(), loop.track_word(), loop.locked() ? 1 : 0);
  }
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(1, argv);
  if (argc < 3 || std::string(argv[1]) != "settle") {
    std::fprintf(stderr, "usage: crevo_loop settle PARAMETER_FILE [key=value ...]\n");
    return 2;
  }
  try {
    const Parameters parameters = Parameters::load(argv[2]);
    const PlantConfig config = PlantConfig::from(parameters);
    parameters.check_all_used();
    Options options(argc, argv, 3);
    return settle(config, options);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "crevo_loop: error: %s\n", error.what());
    return 1;
  }
}
