// Crevo model around the Verilated logic

#include "crevo/model.hpp"

#include "Vcrevo_top.h"
#include "verilated.h"

namespace crevo {

namespace {

constexpr int kBusWaitLimit = 16;

}  // namespace

Model::Model(const PlantConfig &config, std::uint64_t seed)
    : plant_(config, seed), context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vcrevo_top>(context_.get())) {
  top_->fref = 0;
  top_->rst_n = 0;
  top_->psel = 0;
  top_->penable = 0;
  top_->pwrite = 0;
  top_->paddr = 0;
  top_->pwdata = 0;
  top_->count_code = 0;
  for (int word = 0; word < kTdcWords; ++word) top_->tdc_code[word] = 0;
  top_->eval();
  plant_.apply(controls());
}

Model::~Model() {
  // Make this model's context current first, as in CoreLoop
  Verilated::threadContextp(context_.get());
  top_->final();
  top_.reset();
}

Controls Model::controls() const {
  Controls controls;
  controls.coarse = top_->coarse_code;
  controls.acquisition = top_->acq_code;
  controls.tracking = top_->track_code;
  controls.tdc_cal = top_->tdc_cal;
  controls.tdc_dither = top_->tdc_dither;
  controls.bias_en = top_->bias_en;
  controls.counter_rst_n = top_->counter_rst_n;
  return controls;
}

bool Model::locked() const { return top_->locked; }
bool Model::lock_lost() const { return top_->lock_lost; }
bool Model::error() const { return top_->error; }
int Model::state() const { return top_->state; }

void Model::rise() {
  const Measurement &measurement = plant_.rising_edge();
  top_->fref = 1;
  for (int word = 0; word < kTdcWords; ++word) top_->tdc_code[word] = measurement.tdc_words[word];
  top_->count_code = measurement.count_code;
  top_->eval();
}

void Model::fall() {
  plant_.falling_edge();
  top_->fref = 0;
  top_->eval();
  plant_.apply(controls());
  if (on_cycle) on_cycle(*this);
}

void Model::step() {
  rise();
  fall();
}

void Model::run(long cycles) {
  for (long count = 0; count < cycles; ++count) step();
}

long Model::run_until(const std::function<bool(const Model &)> &condition, long limit) {
  for (long count = 1; count <= limit; ++count) {
    step();
    if (condition(*this)) return count;
  }
  return -1;
}

void Model::reset(int cycles) {
  top_->rst_n = 0;
  top_->eval();
  plant_.apply(controls());
  run(cycles);
  top_->rst_n = 1;
  top_->eval();
}

void Model::write(std::uint8_t address, std::uint32_t data) {
  // Setup cycle
  top_->psel = 1;
  top_->penable = 0;
  top_->pwrite = 1;
  top_->paddr = address;
  top_->pwdata = data;
  step();

  // Access cycles until the block is ready at a falling edge
  top_->penable = 1;
  bool ready = false;
  bool refused = false;
  for (int wait = 0; wait < kBusWaitLimit && !ready; ++wait) {
    rise();
    ready = top_->pready;
    refused = top_->pslverr;
    fall();
  }
  top_->psel = 0;
  top_->penable = 0;
  top_->pwrite = 0;
  top_->eval();
  if (!ready) throw BusError("no pready for a write to address " + std::to_string(address));
  if (refused) throw BusError("pslverr on a write to address " + std::to_string(address));
}

std::uint32_t Model::read(std::uint8_t address) {
  top_->psel = 1;
  top_->penable = 0;
  top_->pwrite = 0;
  top_->paddr = address;
  step();

  top_->penable = 1;
  bool ready = false;
  bool refused = false;
  std::uint32_t data = 0;
  for (int wait = 0; wait < kBusWaitLimit && !ready; ++wait) {
    rise();
    ready = top_->pready;
    refused = top_->pslverr;
    data = top_->prdata;
    fall();
  }
  top_->psel = 0;
  top_->penable = 0;
  top_->eval();
  if (!ready) throw BusError("no pready for a read of address " + std::to_string(address));
  if (refused) throw BusError("pslverr on a read of address " + std::to_string(address));
  return data;
}

}  // namespace crevo
