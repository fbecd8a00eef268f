// crevo_core around the plant

#pragma once

#include "crevo/plant.hpp"

#include <functional>
#include <memory>

class Vcrevo_core;
class VerilatedContext;

namespace crevo {

// Settings that crevo_core takes as inputs, in plain units
struct CoreSettings {
  double fcw = 30.1;
  double inverse_period = 0.045;   // TDC step over the DCO period
  double dco_gain = 814.0;         // tracking codes per DCO cycle per reference cycle
  double track_preset = 32.0;
  int coarse_preset = 17;
  int acq_preset = 11;
  double phase_offset = 0.0;       // DCO cycles at the aligning sample
  int lock_count = 64;
  int gear_cycles = 64;            // 0 stays in the first gear
  bool tdc_dither = true;
};

// TRACK from presets, as the transistor settling run starts: the bias is on, the DCO
// runs from time zero, and the counter and the logic leave reset together.
class CoreLoop {
 public:
  CoreLoop(const PlantConfig &config, const CoreSettings &settings, std::uint64_t seed = 1, double release_cycles = 1.75);
  ~CoreLoop();
  CoreLoop(const CoreLoop &) = delete;
  CoreLoop &operator=(const CoreLoop &) = delete;

  void step();
  void run(long cycles);
  std::function<void(const CoreLoop &)> on_cycle;

  Plant &plant() { return plant_; }
  const Plant &plant() const { return plant_; }
  const CoreSettings &settings() const { return settings_; }
  long cycle() const { return plant_.cycle(); }
  bool locked() const;
  double phase_error() const;      // the logic's own, in DCO cycles
  double track_word() const;       // tracking word in codes, before the dither

 private:
  Plant plant_;
  CoreSettings settings_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcrevo_core> core_;
  long release_cycle_;
};

}  // namespace crevo
