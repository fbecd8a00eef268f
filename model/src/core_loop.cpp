// crevo_core around the plant

#include "crevo/core_loop.hpp"

#include "Vcrevo_core.h"
#include "Vcrevo_core___024root.h"
#include "verilated.h"

#include <cmath>

namespace crevo {

namespace {

std::uint32_t fixed(double value, double scale) { return static_cast<std::uint32_t>(std::lround(value * scale)); }

PlantConfig started_at_once(PlantConfig config) {
  config.dco_start = {{0.0, 0.0}};
  return config;
}

}  // namespace

CoreLoop::CoreLoop(const PlantConfig &config, const CoreSettings &settings, std::uint64_t seed, double release_cycles)
    : plant_(started_at_once(config), seed),
      settings_(settings),
      context_(std::make_unique<VerilatedContext>()),
      core_(std::make_unique<Vcrevo_core>(context_.get())),
      release_cycle_(static_cast<long>(std::floor(release_cycles - 0.5))) {
  // Configure the core as the d_cosim wrapper does
  core_->fcw = fixed(settings.fcw, 16777216.0);
  core_->inv_period = fixed(settings.inverse_period, 65536.0);
  core_->dco_gain = fixed(settings.dco_gain, 256.0);
  core_->track_preset = fixed(settings.track_preset, 256.0);
  core_->coarse_preset = settings.coarse_preset;
  core_->acq_preset = settings.acq_preset;
  core_->phase_offset = fixed(settings.phase_offset, 65536.0) & 0xfffffu;
  core_->lock_count = settings.lock_count;
  core_->gear_cycles = settings.gear_cycles;
  core_->tdc_dither_enable = settings.tdc_dither;
  for (int word = 0; word < kTdcWords; ++word) core_->tdc_code[word] = 0;
  core_->count_code = 0;
  core_->rst_n = 0;
  core_->fref = 0;
  core_->eval();

  // Start the DCO at once on the preset codes, with the counter in reset
  Controls controls;
  controls.bias_en = true;
  controls.counter_rst_n = false;
  controls.coarse = settings.coarse_preset;
  controls.acquisition = settings.acq_preset;
  controls.tracking = static_cast<int>(std::lround(settings.track_preset));
  plant_.apply(controls);
}

CoreLoop::~CoreLoop() {
  // Make this loop's context current first. Verilator erases a model's scopes from the
  // thread's current context, which is the last one built and may be gone already.
  Verilated::threadContextp(context_.get());
  core_->final();
  core_.reset();
}

void CoreLoop::step() {
  const Measurement &measurement = plant_.rising_edge();
  core_->fref = 1;
  for (int word = 0; word < kTdcWords; ++word) core_->tdc_code[word] = measurement.tdc_words[word];
  core_->count_code = measurement.count_code;
  core_->eval();

  plant_.falling_edge();
  core_->fref = 0;
  core_->eval();

  // Release the logic and the counter after this falling edge, so the next one is the first
  if (plant_.cycle() == release_cycle_) {
    core_->rst_n = 1;
    core_->eval();
  }

  Controls controls = plant_.controls();
  controls.counter_rst_n = core_->rst_n;
  controls.coarse = core_->coarse_code;
  controls.acquisition = core_->acq_code;
  controls.tracking = core_->track_code;
  controls.tdc_dither = core_->tdc_dither;
  plant_.apply(controls);
  if (on_cycle) on_cycle(*this);
}

void CoreLoop::run(long cycles) {
  for (long count = 0; count < cycles; ++count) step();
}

bool CoreLoop::locked() const { return core_->locked; }

double CoreLoop::phase_error() const {
  const auto raw = static_cast<std::int32_t>(core_->phase_error << 12) >> 12;
  return raw / 65536.0;
}

double CoreLoop::track_word() const { return core_->rootp->crevo_core__DOT__track_word / 256.0; }

}  // namespace crevo
