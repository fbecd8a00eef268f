// Crevo analog plant

#pragma once

#include "crevo/parameters.hpp"

#include <array>
#include <cstdint>
#include <map>
#include <random>
#include <string>
#include <vector>

namespace crevo {

constexpr int kTdcStages = 66;
constexpr int kTdcWords = (kTdcStages + 31) / 32;

// Bank codes and control pins that the logic drives
struct Controls {
  int coarse = 16;
  int acquisition = 8;
  int tracking = 32;
  bool tdc_cal = false;
  int tdc_dither = 0;   // start dither word, bit 0 first
  bool bias_en = false;
  bool counter_rst_n = false;
};

// What the logic registers after a rising FREF edge, and the truth behind it
struct Measurement {
  long cycle = 0;
  std::array<std::uint32_t, kTdcWords> tdc_words{};  // bit i of the word array is D_i
  int tdc_ones = 0;
  std::uint32_t count_code = 0;                       // J4..J0
  bool oscillating = false;
  double fref_time = 0.0;                             // s, after the buffer's delay
  double crystal_time = 0.0;                          // s, the ideal reference edge
  double dco_phase = 0.0;                             // DCO cycles at the crystal edge
  double fref_phase = 0.0;                            // DCO cycles at the FREF edge
  double dco_frequency = 0.0;                         // Hz, from the codes and the start curve, without ripple
  double output_delay = 0.0;                          // s, divider and lo_buffer delay change
};

// Point of the DCO start curve, timed from the rise of bias_en
struct DcoStartPoint {
  double time_s = 0.0;
  double offset = 0.0;   // relative to the band table's frequency
};

struct PlantConfig {
  double reference_hz = 120e6;

  // Supply ripple, a sine on VDD seen by every pushing term
  double ripple_v = 0.0;
  double ripple_hz = 10e6;
  double ripple_phase_rad = 0.0;

  // DCO: points (coarse, acquisition, tracking) -> Hz, pushing and white FM noise
  std::map<std::array<int, 3>, double> dco_points;
  double dco_push_hz_per_v = 0.0;
  double dco_noise_dbc_hz = -110.0;   // at dco_noise_offset_hz from the carrier
  double dco_noise_offset_hz = 1e6;
  // Start curve. The DCO oscillates from the first point on, and the offset holds the last point's value after it.
  std::vector<DcoStartPoint> dco_start;
  double dco_start_phase = -1.0;     // cycles when the DCO starts, or random when negative

  // Reference side
  double ref_delay_push_s_per_v = 0.0;
  double ref_noise_s = 0.0;

  // Retime and CKV buffer
  double retime_delay_s = 90e-12;
  double retime_setup_s = 20e-12;
  double ckv_delay_push_s_per_v = 0.0;

  // TDC
  double tdc_step_s = 12.23e-12;
  double tdc_zero_s = 230e-12;       // FREF to launching edge that reads code 0
  double tdc_cal_zero_s = -18e-12;   // the same for CKR to CKR2 with CAL = 1
  double tdc_noise_s = 0.5e-12;
  double tdc_step_push_per_v = 0.0;  // relative change of the step per volt
  double tdc_interval_push_s_per_v = 0.0;
  // Lag of the TDC's pushing behind the ripple, from the line rail's filter
  double tdc_step_push_lag_rad = 0.0;
  double tdc_interval_push_lag_rad = 0.0;
  std::map<int, double> tdc_code_widths_s;  // codes whose width is not the step, 0 for a missing code
  std::array<double, 2> tdc_dither_s = {3.0e-12, 6.0e-12};  // start delay of each dither bit

  // Output path
  double output_delay_push_s_per_v = 0.0;

  static PlantConfig typical();
  static PlantConfig from(const Parameters &parameters);
};

// Supply ripple
class Supply {
 public:
  explicit Supply(const PlantConfig &config);
  double ripple(double time) const;
  // Ripple as seen behind a filter that delays its phase by lag
  double ripple_lagged(double time, double lag_rad) const;
  // Integral of the ripple from start to stop, in V s
  double ripple_integral(double start, double stop) const;
  void set_amplitude(double volts) { amplitude_ = volts; }

 private:
  double amplitude_, omega_, phase_;
};

// Band curves as capacitance: 1/f^2 falls linearly with every bank code
class BandTable {
 public:
  explicit BandTable(const std::map<std::array<int, 3>, double> &points);
  double frequency(int coarse, int acquisition, int tracking) const;
  double tracking_step(int coarse, int acquisition, int tracking) const;

 private:
  std::array<double, 32> coarse_term_{};
  double acquisition_term_ = 0.0;
  double tracking_term_ = 0.0;
};

class Dco {
 public:
  Dco(const PlantConfig &config, const Supply &supply);
  void set_codes(int coarse, int acquisition, int tracking);
  // Start oscillating at time, the start curve's first point
  void start(double time, double phase);
  void stop();
  bool running() const { return running_; }
  // Band table's frequency at the present codes
  double frequency() const { return frequency_; }
  // Frequency with the start curve's offset, without ripple
  double frequency_at(double time) const;
  const BandTable &bands() const { return bands_; }

  // Phase at a later time without noise, and the time of a later phase
  double phase_at(double time) const;
  double time_of(double phase) const;
  // Move the state on, with the noise of the interval
  void advance(double time, std::mt19937_64 &random, bool noisy);
  double time() const { return time_; }
  double phase() const { return phase_; }

 private:
  double offset(double time) const;
  double offset_integral(double start, double stop) const;

  BandTable bands_;
  const Supply &supply_;
  std::vector<DcoStartPoint> start_curve_;
  double bias_time_ = 0.0;   // origin of the start curve's times
  double push_hz_per_v_;
  double diffusion_;   // cycles^2 per second of the white FM noise
  bool running_ = false;
  double frequency_ = 0.0;
  double time_ = 0.0;
  double phase_ = 0.0;
};

// TDC thermometer, for FREF to CKR and for one period with CAL = 1
class Tdc {
 public:
  explicit Tdc(const PlantConfig &config);
  int ones(double interval, double zero, double ripple, double noise) const;

 private:
  double step_, push_;
  std::vector<double> widths_;
};

// Johnson counter on falling CKV edges, captured at CKR
class Counter {
 public:
  void reset() { released_ = false; }
  void release(double phase);
  bool released() const { return released_; }
  // Count captured by CKR launched from the CKV edge at an integer phase
  int count(long launching_edge) const;
  static std::uint32_t code(int count);

 private:
  bool released_ = false;
  double release_phase_ = 0.0;
};

class Plant {
 public:
  explicit Plant(const PlantConfig &config, std::uint64_t seed = 1);
  // The DCO holds a reference to the plant's own supply
  Plant(const Plant &) = delete;
  Plant &operator=(const Plant &) = delete;

  // Go to the next rising FREF edge and return what the logic will register
  const Measurement &rising_edge();
  // Go to the falling FREF edge, where the logic's flops switch
  void falling_edge();
  // Take the logic's outputs just after that edge
  void apply(const Controls &controls);

  // Extra delay of the reference edges, for phase steps and modulation
  void set_reference_delay(double seconds) { reference_delay_ = seconds; }
  void set_noise(bool on) { noisy_ = on; }
  // Switch the supply ripple on or off from now on, at the configured frequency and phase
  void set_ripple(double volts) { supply_.set_amplitude(volts); }

  // Record the DCO phase at evenly spaced times in every reference cycle from now on
  void sample_every_cycle(int samples_per_cycle);
  struct Sample {
    double time;
    double phase;
  };
  std::vector<Sample> take_samples();

  const PlantConfig &config() const { return config_; }
  const Dco &dco() const { return dco_; }
  const Controls &controls() const { return controls_; }
  const Measurement &last() const { return last_; }
  long cycle() const { return cycle_; }

 private:
  double fref_edge(long cycle, double half);
  void move_to(double time);

  PlantConfig config_;
  Supply supply_;
  Dco dco_;
  Tdc tdc_;
  Counter counter_;
  Controls controls_;
  Measurement last_;
  std::mt19937_64 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
  bool noisy_ = true;
  bool bias_on_ = false;
  double bias_time_ = 0.0;
  double reference_delay_ = 0.0;
  long cycle_ = -1;
  int samples_per_cycle_ = 0;
  long next_sample_ = 0;
  std::vector<Sample> samples_;
};

}  // namespace crevo
