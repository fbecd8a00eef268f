// Crevo analog plant

#include "crevo/plant.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <regex>

namespace crevo {

namespace {

constexpr double kPi = 3.14159265358979323846;

double inverse_square_ghz(double hz) { return 1.0 / (hz * 1e-9 * hz * 1e-9); }

// Read dco_start_<k>_us and dco_start_<k>_ppm, every k from 0 with both names
std::vector<DcoStartPoint> start_curve(const Parameters &parameters, const std::vector<std::string> &names) {
  static const std::regex start_name("dco_start_(0|[1-9][0-9]{0,3})_(us|ppm)");
  int last = 0;
  for (const auto &name : names) {
    std::smatch match;
    if (!std::regex_match(name, match, start_name))
      throw ParameterError("start curve name " + name + " is not dco_start_<k>_us or dco_start_<k>_ppm");
    last = std::max(last, std::stoi(match[1]));
  }

  std::vector<DcoStartPoint> curve;
  for (int k = 0; k <= last; ++k) {
    const std::string time_name = "dco_start_" + std::to_string(k) + "_us";
    const std::string offset_name = "dco_start_" + std::to_string(k) + "_ppm";
    if (!parameters.has(time_name) && !parameters.has(offset_name))
      throw ParameterError("the DCO start curve skips " + time_name + " and " + offset_name + " but gives point " +
                           std::to_string(last));
    if (!parameters.has(time_name)) throw ParameterError(offset_name + " is given without " + time_name);
    if (!parameters.has(offset_name)) throw ParameterError(time_name + " is given without " + offset_name);

    const double time_us = parameters.get(time_name);
    const double offset_ppm = parameters.get(offset_name);
    if (k == 0 && time_us < 0.0) throw ParameterError(time_name + " is negative, before bias_en rises");
    if (k > 0 && time_us * 1e-6 <= curve.back().time_s)
      throw ParameterError(time_name + " is not later than dco_start_" + std::to_string(k - 1) + "_us");
    if (offset_ppm <= -1e6) throw ParameterError(offset_name + " is at or below -1e6 ppm, where the DCO has no frequency");
    curve.push_back({time_us * 1e-6, offset_ppm * 1e-6});
  }
  return curve;
}

// Check a start curve built in code as the parameter file's is checked
void check_start_curve(const std::vector<DcoStartPoint> &curve) {
  if (curve.empty()) throw ParameterError("the DCO start curve has no points");
  if (curve.front().time_s < 0.0) throw ParameterError("the DCO start curve begins before bias_en rises");
  for (std::size_t k = 0; k < curve.size(); ++k) {
    if (k > 0 && curve[k].time_s <= curve[k - 1].time_s)
      throw ParameterError("point " + std::to_string(k) + " of the DCO start curve is not later than the one before");
    if (curve[k].offset <= -1.0)
      throw ParameterError("point " + std::to_string(k) + " of the DCO start curve has no frequency");
  }
}

}  // namespace

PlantConfig PlantConfig::typical() {
  PlantConfig config;

  // Band points of the DCO point decks at tt with the loop's loads
  config.dco_points = {
      {{0, 0, 0}, 3.2507e9},      {{16, 8, 32}, 3.57736e9},  {{17, 8, 32}, 3.5978e9},
      {{17, 12, 32}, 3.6148e9},   {{17, 11, 16}, 3.60824e9}, {{17, 11, 48}, 3.61296e9},
      {{18, 8, 32}, 3.6194e9},    {{20, 8, 32}, 3.6635e9},   {{24, 8, 32}, 3.7568e9},
      {{31, 15, 63}, 3.97677e9},
  };

  // Pushing of the first cut at tt (DCO from the review's ripple measurement)
  config.dco_push_hz_per_v = -173e6;
  config.ref_delay_push_s_per_v = 26.5e-12;
  config.output_delay_push_s_per_v = -8.2e-12;

  // Start of the DCO after bias_en rises (s, relative offset), from the model bench's start deck at tt,
  // kept within 20 ppm of its curve
  config.dco_start = {
      {0.5057e-6, 4338.0e-6}, {0.5217e-6, 3683.4e-6}, {0.5397e-6, 3063.4e-6}, {0.5557e-6, 2601.7e-6},
      {0.5777e-6, 2063.0e-6}, {0.5957e-6, 1692.4e-6}, {0.6157e-6, 1358.3e-6}, {0.6397e-6, 1035.4e-6},
      {0.6617e-6, 800.4e-6},  {0.6857e-6, 603.0e-6},  {0.7117e-6, 444.6e-6},  {0.7757e-6, 201.6e-6},
      {0.8537e-6, 65.8e-6},   {0.9677e-6, -1.4e-6},   {1.1652e-6, -27.1e-6},  {3.6053e-6, -1.6e-6},
      {15.99e-6, 0.0},
  };
  return config;
}

PlantConfig PlantConfig::from(const Parameters &parameters) {
  PlantConfig config = typical();
  config.reference_hz = parameters.get("reference_mhz", config.reference_hz * 1e-6) * 1e6;

  // Ripple
  config.ripple_v = parameters.get("supply_ripple_mv", config.ripple_v * 1e3) * 1e-3;
  config.ripple_hz = parameters.get("supply_ripple_mhz", config.ripple_hz * 1e-6) * 1e6;
  config.ripple_phase_rad = parameters.get("supply_ripple_phase_deg", 0.0) * kPi / 180.0;

  // Replace the typical band points when any are given
  static const std::regex point_name("dco_point_(\\d+)_(\\d+)_(\\d+)_ghz");
  const auto point_names = parameters.names_with("dco_point_");
  if (!point_names.empty()) config.dco_points.clear();
  for (const auto &name : point_names) {
    std::smatch match;
    if (!std::regex_match(name, match, point_name))
      throw ParameterError("band point name " + name + " is not dco_point_<coarse>_<acquisition>_<tracking>_ghz");
    const std::array<int, 3> codes = {std::stoi(match[1]), std::stoi(match[2]), std::stoi(match[3])};
    config.dco_points[codes] = parameters.get(name) * 1e9;
  }

  // DCO
  config.dco_push_hz_per_v = parameters.get("dco_push_mhz_per_v", config.dco_push_hz_per_v * 1e-6) * 1e6;
  config.dco_noise_dbc_hz = parameters.get("dco_noise_dbc_hz", config.dco_noise_dbc_hz);
  config.dco_noise_offset_hz = parameters.get("dco_noise_offset_mhz", config.dco_noise_offset_hz * 1e-6) * 1e6;

  // Replace the typical start curve when any point is given
  const auto start_names = parameters.names_with("dco_start_");
  if (!start_names.empty()) config.dco_start = start_curve(parameters, start_names);

  // Reference, retime and CKV buffer
  config.ref_delay_push_s_per_v = parameters.get("ref_delay_push_ps_per_v", config.ref_delay_push_s_per_v * 1e12) * 1e-12;
  config.ref_noise_s = parameters.get("ref_noise_ps", config.ref_noise_s * 1e12) * 1e-12;
  config.retime_delay_s = parameters.get("retime_delay_ps", config.retime_delay_s * 1e12) * 1e-12;
  config.retime_setup_s = parameters.get("retime_setup_ps", config.retime_setup_s * 1e12) * 1e-12;
  config.ckv_delay_push_s_per_v = parameters.get("ckv_delay_push_ps_per_v", config.ckv_delay_push_s_per_v * 1e12) * 1e-12;

  // TDC
  config.tdc_step_s = parameters.get("tdc_step_ps", config.tdc_step_s * 1e12) * 1e-12;
  config.tdc_zero_s = parameters.get("tdc_zero_ps", config.tdc_zero_s * 1e12) * 1e-12;
  config.tdc_cal_zero_s = parameters.get("tdc_cal_zero_ps", config.tdc_cal_zero_s * 1e12) * 1e-12;
  config.tdc_noise_s = parameters.get("tdc_noise_ps", config.tdc_noise_s * 1e12) * 1e-12;
  config.tdc_step_push_per_v = parameters.get("tdc_step_push_pct_per_v", config.tdc_step_push_per_v * 100.0) / 100.0;
  config.tdc_interval_push_s_per_v = parameters.get("tdc_interval_push_ps_per_v", config.tdc_interval_push_s_per_v * 1e12) * 1e-12;
  config.tdc_step_push_lag_rad = parameters.get("tdc_step_push_lag_deg", 0.0) * kPi / 180.0;
  config.tdc_interval_push_lag_rad = parameters.get("tdc_interval_push_lag_deg", 0.0) * kPi / 180.0;
  static const std::regex width_name("tdc_code_(\\d+)_width_ps");
  for (const auto &name : parameters.names_with("tdc_code_")) {
    std::smatch match;
    if (!std::regex_match(name, match, width_name) || std::stoi(match[1]) >= kTdcStages)
      throw ParameterError("code width name " + name + " is not tdc_code_<0..65>_width_ps");
    config.tdc_code_widths_s[std::stoi(match[1])] = parameters.get(name) * 1e-12;
  }

  // Take the dither delays without a fallback, because a TDC without them reads a dead zone
  for (int bit = 0; bit < 2; ++bit)
    config.tdc_dither_s[bit] = parameters.get("tdc_dither_" + std::to_string(bit) + "_ps") * 1e-12;

  // Output path
  config.output_delay_push_s_per_v = parameters.get("output_delay_push_ps_per_v", config.output_delay_push_s_per_v * 1e12) * 1e-12;

  // Check the values that would break the model
  if (config.tdc_step_s <= 0.0) throw ParameterError("tdc_step_ps must be positive");
  for (const double delay : config.tdc_dither_s)
    if (delay < 0.0 || delay >= config.tdc_step_s) throw ParameterError("a TDC dither delay is outside 0 to one step");
  if (config.reference_hz <= 0.0) throw ParameterError("reference_mhz must be positive");
  for (const auto &point : config.dco_points)
    if (point.second <= 0.0) throw ParameterError("a DCO band point is not positive");
  return config;
}

Supply::Supply(const PlantConfig &config)
    : amplitude_(config.ripple_v), omega_(2.0 * kPi * config.ripple_hz), phase_(config.ripple_phase_rad) {}

double Supply::ripple(double time) const { return ripple_lagged(time, 0.0); }

double Supply::ripple_lagged(double time, double lag_rad) const {
  return amplitude_ * std::sin(omega_ * time + phase_ - lag_rad);
}

double Supply::ripple_integral(double start, double stop) const {
  if (amplitude_ == 0.0) return 0.0;
  return amplitude_ / omega_ * (std::cos(omega_ * start + phase_) - std::cos(omega_ * stop + phase_));
}

BandTable::BandTable(const std::map<std::array<int, 3>, double> &points) {
  // Fit the fine banks from points that differ in one bank alone
  auto fit = [&](int bank) {
    double total = 0.0;
    int pairs = 0;
    for (auto first = points.begin(); first != points.end(); ++first)
      for (auto second = std::next(first); second != points.end(); ++second) {
        const auto &a = first->first;
        const auto &b = second->first;
        bool same_elsewhere = true;
        for (int other = 0; other < 3; ++other)
          if (other != bank && a[other] != b[other]) same_elsewhere = false;
        if (!same_elsewhere || a[bank] == b[bank]) continue;
        total += (inverse_square_ghz(first->second) - inverse_square_ghz(second->second)) / (b[bank] - a[bank]);
        ++pairs;
      }
    if (pairs == 0)
      throw ParameterError(std::string("no two DCO band points differ in the ") + (bank == 1 ? "acquisition" : "tracking") +
                           " code alone");
    return total / pairs;
  };
  acquisition_term_ = fit(1);
  tracking_term_ = fit(2);
  if (acquisition_term_ <= 0.0 || tracking_term_ <= 0.0)
    throw ParameterError("a fine bank does not raise the DCO frequency in the band points");

  // Average the coarse term of each measured band
  std::map<int, std::pair<double, int>> coarse;
  for (const auto &point : points) {
    const auto &codes = point.first;
    auto &entry = coarse[codes[0]];
    entry.first += inverse_square_ghz(point.second) + acquisition_term_ * codes[1] + tracking_term_ * codes[2];
    entry.second += 1;
  }
  if (coarse.size() < 2) throw ParameterError("the DCO band points cover fewer than two coarse codes");
  std::vector<std::pair<int, double>> known;
  for (const auto &entry : coarse) known.push_back({entry.first, entry.second.first / entry.second.second});

  // Interpolate the other bands, and extend the end segments outward
  for (int band = 0; band < 32; ++band) {
    std::size_t upper = 1;
    while (upper + 1 < known.size() && known[upper].first < band) ++upper;
    const auto &low = known[upper - 1];
    const auto &high = known[upper];
    coarse_term_[band] = low.second + (high.second - low.second) * (band - low.first) / (high.first - low.first);
  }
}

double BandTable::frequency(int coarse, int acquisition, int tracking) const {
  coarse = std::clamp(coarse, 0, 31);
  const double inverse_square = coarse_term_[coarse] - acquisition_term_ * acquisition - tracking_term_ * tracking;
  return 1e9 / std::sqrt(inverse_square);
}

double BandTable::tracking_step(int coarse, int acquisition, int tracking) const {
  return frequency(coarse, acquisition, tracking + 1) - frequency(coarse, acquisition, tracking);
}

Dco::Dco(const PlantConfig &config, const Supply &supply)
    : bands_(config.dco_points),
      supply_(supply),
      start_curve_(config.dco_start),
      push_hz_per_v_(config.dco_push_hz_per_v),
      diffusion_(config.dco_noise_offset_hz * config.dco_noise_offset_hz * std::pow(10.0, config.dco_noise_dbc_hz / 10.0)) {
  check_start_curve(start_curve_);
  set_codes(16, 8, 32);
}

void Dco::set_codes(int coarse, int acquisition, int tracking) { frequency_ = bands_.frequency(coarse, acquisition, tracking); }

void Dco::start(double time, double phase) {
  running_ = true;
  time_ = time;
  phase_ = phase;
  bias_time_ = time - start_curve_.front().time_s;
}

void Dco::stop() { running_ = false; }

double Dco::offset(double time) const {
  const double since_bias = time - bias_time_;
  if (since_bias <= start_curve_.front().time_s) return start_curve_.front().offset;
  if (since_bias >= start_curve_.back().time_s) return start_curve_.back().offset;
  const auto upper = std::upper_bound(start_curve_.begin(), start_curve_.end(), since_bias,
                                      [](double value, const DcoStartPoint &point) { return value < point.time_s; });
  const auto lower = std::prev(upper);
  return lower->offset + (upper->offset - lower->offset) * (since_bias - lower->time_s) / (upper->time_s - lower->time_s);
}

double Dco::offset_integral(double start, double stop) const {
  const double low = std::min(start, stop) - bias_time_;
  const double high = std::max(start, stop) - bias_time_;
  if (low >= start_curve_.back().time_s) return start_curve_.back().offset * (stop - start);

  // Sum the trapezoids of the held first point, each segment and the held last point
  double total = 0.0;
  auto add = [&](double begin, double end) {
    begin = std::max(begin, low);
    end = std::min(end, high);
    if (end > begin) total += (end - begin) * (offset(begin + bias_time_) + offset(end + bias_time_)) / 2.0;
  };
  constexpr double kForever = std::numeric_limits<double>::infinity();
  add(-kForever, start_curve_.front().time_s);
  for (std::size_t k = 1; k < start_curve_.size(); ++k) add(start_curve_[k - 1].time_s, start_curve_[k].time_s);
  add(start_curve_.back().time_s, kForever);
  return stop >= start ? total : -total;
}

double Dco::frequency_at(double time) const { return frequency_ * (1.0 + offset(time)); }

double Dco::phase_at(double time) const {
  if (!running_) return phase_;
  return phase_ + frequency_ * (time - time_) + push_hz_per_v_ * supply_.ripple_integral(time_, time) +
         frequency_ * offset_integral(time_, time);
}

double Dco::time_of(double phase) const {
  // Newton steps from the estimate at the present frequency; the ripple moves the frequency by well under 1 %
  double time = time_ + (phase - phase_) / frequency_at(time_);
  for (int iteration = 0; iteration < 3; ++iteration) {
    const double slope = frequency_at(time) + push_hz_per_v_ * supply_.ripple(time);
    time -= (phase_at(time) - phase) / slope;
  }
  return time;
}

void Dco::advance(double time, std::mt19937_64 &random, bool noisy) {
  if (running_) {
    double next = phase_at(time);
    if (noisy && time > time_) next += std::sqrt(diffusion_ * (time - time_)) * std::normal_distribution<double>(0.0, 1.0)(random);
    phase_ = next;
  }
  time_ = time;
}

Tdc::Tdc(const PlantConfig &config)
    : step_(config.tdc_step_s), push_(config.tdc_step_push_per_v), widths_(kTdcStages, 1.0) {
  for (const auto &entry : config.tdc_code_widths_s) widths_[entry.first] = entry.second / config.tdc_step_s;
}

int Tdc::ones(double interval, double zero, double ripple, double noise) const {
  const double position = (interval + noise - zero) / (step_ * (1.0 + push_ * ripple));
  int code = 0;
  double edge = 0.0;
  while (code < kTdcStages && edge + widths_[code] <= position) edge += widths_[code++];
  return code;
}

void Counter::release(double phase) {
  released_ = true;
  release_phase_ = phase;
}

int Counter::count(long launching_edge) const {
  if (!released_) return 0;
  const long falls = launching_edge - 1 - static_cast<long>(std::floor(release_phase_ - 0.5));
  return static_cast<int>(((falls % 10) + 10) % 10);
}

std::uint32_t Counter::code(int count) {
  if (count <= 5) return (1u << count) - 1u;
  return (0x1fu << (count - 5)) & 0x1fu;
}

Plant::Plant(const PlantConfig &config, std::uint64_t seed)
    : config_(config), supply_(config_), dco_(config_, supply_), tdc_(config_), random_(seed) {}

double Plant::fref_edge(long cycle, double half) {
  const double crystal = (cycle + half) / config_.reference_hz;
  double edge = crystal + reference_delay_ + config_.ref_delay_push_s_per_v * supply_.ripple(crystal);
  if (noisy_ && config_.ref_noise_s > 0.0) edge += config_.ref_noise_s * normal_(random_);
  return edge;
}

void Plant::move_to(double time) {
  // Start the DCO at the first point of its start curve
  const double start = bias_time_ + config_.dco_start.front().time_s;
  if (bias_on_ && !dco_.running() && time >= start) {
    dco_.advance(start, random_, false);
    const double phase = config_.dco_start_phase >= 0.0 ? config_.dco_start_phase
                                                        : std::uniform_real_distribution<double>(0.0, 1.0)(random_);
    dco_.start(start, phase);
    if (controls_.counter_rst_n && !counter_.released()) counter_.release(dco_.phase());
  }
  // Take the samples that fall before this time, at the codes that held then
  if (samples_per_cycle_ > 0) {
    while (true) {
      const double sample_time = next_sample_ / (samples_per_cycle_ * config_.reference_hz);
      if (sample_time > time) break;
      if (sample_time >= dco_.time() && dco_.running()) samples_.push_back({sample_time, dco_.phase_at(sample_time)});
      ++next_sample_;
    }
  }
  dco_.advance(time, random_, noisy_);
}

void Plant::sample_every_cycle(int samples_per_cycle) {
  samples_per_cycle_ = samples_per_cycle;
  samples_.clear();
  next_sample_ = samples_per_cycle > 0
                     ? static_cast<long>(std::ceil(dco_.time() * samples_per_cycle * config_.reference_hz))
                     : 0;
}

std::vector<Plant::Sample> Plant::take_samples() {
  std::vector<Plant::Sample> taken;
  taken.swap(samples_);
  return taken;
}

const Measurement &Plant::rising_edge() {
  ++cycle_;
  Measurement &result = last_;
  result.cycle = cycle_;
  result.crystal_time = cycle_ / config_.reference_hz;
  result.fref_time = fref_edge(cycle_, 0.0);
  move_to(result.fref_time);
  result.oscillating = dco_.running();
  result.dco_phase = dco_.phase_at(result.crystal_time);
  result.fref_phase = dco_.phase();
  result.dco_frequency = dco_.running() ? dco_.frequency_at(result.fref_time) : 0.0;
  result.output_delay = config_.output_delay_push_s_per_v * supply_.ripple(result.crystal_time);

  // With no CKV the stop never comes, and the stage flops and the capture register hold
  if (!dco_.running()) return result;

  // The synchronising flop takes FREF at the next CKV edge, and CKR follows one period later
  const double ripple = supply_.ripple(result.fref_time);
  const long sync_edge = static_cast<long>(std::floor(dco_.phase_at(result.fref_time + config_.retime_setup_s))) + 1;
  const long launching_edge = sync_edge + 1;
  const double launch_time = dco_.time_of(static_cast<double>(launching_edge));

  // The start replica cancels the CKR flop's own delay, not the CKV buffer's
  double interval, zero;
  if (controls_.tdc_cal) {
    interval = dco_.time_of(static_cast<double>(launching_edge + 1)) - launch_time;
    zero = config_.tdc_cal_zero_s;
  } else {
    interval = launch_time - result.fref_time + config_.ckv_delay_push_s_per_v * ripple +
               config_.tdc_interval_push_s_per_v * supply_.ripple_lagged(result.fref_time, config_.tdc_interval_push_lag_rad);
    zero = config_.tdc_zero_s;

    // Delay the start by the dither loads that the logic switched on
    for (int bit = 0; bit < 2; ++bit)
      if (controls_.tdc_dither >> bit & 1) interval -= config_.tdc_dither_s[bit];
  }
  const double noise = noisy_ ? config_.tdc_noise_s * normal_(random_) : 0.0;
  result.tdc_ones = tdc_.ones(interval, zero, supply_.ripple_lagged(result.fref_time, config_.tdc_step_push_lag_rad), noise);
  result.tdc_words.fill(0);
  for (int stage = 0; stage < result.tdc_ones; ++stage) result.tdc_words[stage / 32] |= 1u << (stage % 32);

  result.count_code = Counter::code(counter_.count(launching_edge));
  return result;
}

void Plant::falling_edge() { move_to(fref_edge(cycle_, 0.5)); }

void Plant::apply(const Controls &controls) {
  const double now = dco_.time();

  // Bias and oscillator
  if (controls.bias_en && !bias_on_) {
    bias_on_ = true;
    bias_time_ = now;
  } else if (!controls.bias_en && bias_on_) {
    bias_on_ = false;
    dco_.stop();
  }

  // Counter reset, released at the DCO phase of this moment
  controls_ = controls;
  if (!controls.counter_rst_n)
    counter_.reset();
  else if (!counter_.released() && dco_.running())
    counter_.release(dco_.phase());

  dco_.set_codes(controls.coarse, controls.acquisition, controls.tracking);
}

}  // namespace crevo
