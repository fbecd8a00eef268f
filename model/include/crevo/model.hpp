// Crevo model around the Verilated logic

#pragma once

#include "crevo/plant.hpp"

#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>

class Vcrevo_top;
class VerilatedContext;

namespace crevo {

class BusError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The Verilated crevo_top driven by the Plant, one reference cycle a step.
// Bus transfers and every input change are made just after a falling FREF edge,
// so the logic takes them at the next one.
class Model {
 public:
  explicit Model(const PlantConfig &config, std::uint64_t seed = 1);
  ~Model();
  Model(const Model &) = delete;
  Model &operator=(const Model &) = delete;

  // Hold rst_n low for some cycles and release it
  void reset(int cycles = 4);

  // APB transfers, each a setup cycle and one or more access cycles
  void write(std::uint8_t address, std::uint32_t data);
  std::uint32_t read(std::uint8_t address);

  // Reference cycles
  void step();
  void run(long cycles);
  // Run until a condition holds after a cycle, and return the cycles taken, or -1
  long run_until(const std::function<bool(const Model &)> &condition, long limit);

  // Called after every falling edge, with the logic's new outputs in place
  std::function<void(const Model &)> on_cycle;

  Plant &plant() { return plant_; }
  const Plant &plant() const { return plant_; }
  Vcrevo_top &top() { return *top_; }
  const Vcrevo_top &top() const { return *top_; }
  Controls controls() const;
  const Measurement &measurement() const { return plant_.last(); }
  long cycle() const { return plant_.cycle(); }
  double time_s() const { return (plant_.cycle() + 1) / plant_.config().reference_hz; }

  bool locked() const;
  bool lock_lost() const;
  bool error() const;
  int state() const;

 private:
  void rise();
  void fall();

  Plant plant_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcrevo_top> top_;
};

}  // namespace crevo
