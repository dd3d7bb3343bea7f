#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "commands.hpp"
#include "options.hpp"
#include "training.hpp"

namespace model {

namespace {

// KEYS
// Each value of a key has a form, the last one repeating when the key takes a list.
enum Form { TEXT, REAL, AT_LEAST_ZERO, POSITIVE, WHOLE, SIGNED_WHOLE, COUNT, FLAG, ONE };

struct Key {
    std::vector<Form> forms;
    bool list;
    std::string kinds;  // t(rain), s(can), r(eset)
};

const std::map<std::string, Key> KEYS = {
    {"parameters", {{TEXT}, false, "tsr"}},
    {"set", {{TEXT, TEXT}, true, "tsr"}},
    {"register", {{TEXT, WHOLE}, false, "tsr"}},
    {"kind", {{TEXT}, false, "tsr"}},
    {"sj_uipp", {{REAL}, false, "tsr"}},
    {"sj_hz", {{REAL}, false, "tsr"}},
    {"rj", {{REAL}, false, "tsr"}},
    {"seed", {{WHOLE}, false, "tsr"}},
    {"data_delay_us", {{REAL}, false, "tsr"}},
    {"data_stop_us", {{REAL}, false, "tsr"}},
    {"limit_us", {{POSITIVE}, false, "tsr"}},
    {"ppm", {{REAL}, false, "tr"}},
    {"stop_data_on_second_pass", {{FLAG}, false, "tr"}},
    {"expect_ready", {{FLAG}, false, "tr"}},
    {"expect_error_code", {{WHOLE}, false, "tr"}},
    {"expect_cal_fail", {{FLAG}, false, "tr"}},
    {"expect_states", {{WHOLE}, true, "tr"}},
    {"ready_never", {{ONE}, false, "tr"}},
    {"expect_dac", {{SIGNED_WHOLE, AT_LEAST_ZERO}, false, "tr"}},
    {"expect_trims", {{SIGNED_WHOLE, SIGNED_WHOLE, SIGNED_WHOLE, SIGNED_WHOLE, AT_LEAST_ZERO}, false, "tr"}},
    {"max_residual_mv", {{AT_LEAST_ZERO}, false, "tr"}},
    {"check_words", {{COUNT}, false, "tr"}},
    {"max_code_spread", {{WHOLE}, false, "tr"}},
    {"max_bit_errors", {{WHOLE}, false, "tr"}},
    {"max_prbs_errors", {{WHOLE}, false, "tr"}},
    {"expect_code_mod32", {{WHOLE, AT_LEAST_ZERO}, false, "tr"}},
    {"reset_stopped_cycles", {{WHOLE}, false, "r"}},
    {"reset_running_cycles", {{WHOLE}, false, "r"}},
    {"scan_ppm", {{REAL}, true, "s"}},
    {"scan_range", {{COUNT}, false, "s"}},
    {"expect_scan_width", {{WHOLE, AT_LEAST_ZERO}, false, "s"}},
    {"expect_scan_centre", {{REAL, AT_LEAST_ZERO}, false, "s"}},
    {"scan_centre_tolerance", {{AT_LEAST_ZERO}, false, "s"}},
    {"scan_width_tolerance", {{AT_LEAST_ZERO}, false, "s"}},
};

const std::map<std::string, char> KINDS = {{"train", 't'}, {"scan", 's'}, {"reset", 'r'}};
const std::vector<std::string> TRACKING_CHECKS = {"max_code_spread", "max_bit_errors", "max_prbs_errors",
                                                  "expect_code_mod32"};
const std::vector<std::string> STATUS_CHECKS = {"expect_ready", "expect_error_code", "expect_cal_fail", "ready_never",
                                                "expect_states", "expect_dac", "expect_trims", "max_residual_mv"};

const std::map<std::string, int> REGISTERS = {
    {"AGC_WAIT", AGC_WAIT},       {"CAL_SETTLE", CAL_SETTLE},   {"CAL_TIMEOUT", CAL_TIMEOUT},
    {"CDR_TIMEOUT", CDR_TIMEOUT}, {"LOCK_WINDOW", LOCK_WINDOW}, {"SCAN_RELOCK", SCAN_RELOCK},
    {"SCAN_DWELL", SCAN_DWELL},   {"CDR_KP", CDR_KP},           {"CDR_KI", CDR_KI},
};

constexpr int STATUS_SCAN_BUSY = 1 << 7;
constexpr int STATUS_SCAN_DONE = 1 << 8;
constexpr int CONTROL_ENABLE = 1, CONTROL_RESTART = 2, CONTROL_SCAN_START = 4;
constexpr long POLL_CYCLES = 64;
constexpr long WAKE_CYCLES = 16;  // rst_n release to the first register write that acts

std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

int circular(int difference, int period) { return ((difference % period) + period + period / 2) % period - period / 2; }

// Records the sequencer's states and whether READY was ever seen
struct Watch {
    std::vector<int> states;
    bool ready_seen = false;
    bool stop_data_on_second_pass = false;

    void attach(Session& session) {
        session.on_word = [this, &session] {
            Status s = session.status();
            // the RESET state before the first wait is left out
            if (states.empty() && s.state == RESET) return;
            if (states.empty() || states.back() != s.state) {
                states.push_back(s.state);
                if (stop_data_on_second_pass && states == std::vector<int>{AGC, CAL, CDR, AGC})
                    session.link().stop_data(session.time());
            }
            ready_seen = ready_seen || s.ready;
        };
    }
};

LinkOptions link_options(const Case& c, double ppm) {
    LinkOptions options;
    options.jitter.ppm = ppm;
    options.jitter.sj_uipp = c.number_or("sj_uipp", 0);
    options.jitter.sj_hz = c.number_or("sj_hz", 0);
    options.jitter.rj = c.number_or("rj", 1.5e-12);
    options.seed = static_cast<uint64_t>(c.number_or("seed", 1));
    options.data_delay = c.number_or("data_delay_us", 0) * 1e-6;
    options.data_stop = c.has("data_stop_us") ? c.number("data_stop_us") * 1e-6 : 1.0;
    return options;
}

// power-up, then the case's register settings through a restart with enable low
void start(Session& session, const Case& c) {
    session.power_up();
    auto settings = c.all("register");
    if (settings.empty()) return;
    session.cycles(WAKE_CYCLES);
    session.write_register(CONTROL, 0);
    session.write_register(CONTROL, CONTROL_RESTART);
    for (const auto& setting : settings)
        session.write_register(REGISTERS.at(setting[0]), static_cast<int>(parse_number(setting[0], setting[1])));
    session.write_register(CONTROL, CONTROL_ENABLE);
}

bool settle(Session& session, double limit) {
    long cycles = static_cast<long>(limit / session.link().word_period());
    return session.run_until([&] {
        Status s = session.status();
        return s.ready || s.state == FAIL;
    }, cycles);
}

struct Scan {
    int width = 0;
    double centre = 0;
    std::vector<int> errors;
};

Scan margin_scan(Session& session, int range) {
    Scan scan;
    for (int offset = -range; offset <= range; ++offset) {
        session.write_register(SCAN_OFFSET, offset & 63);
        session.write_register(CONTROL, CONTROL_ENABLE | CONTROL_SCAN_START);
        bool done = false;
        for (int poll = 0; poll < 2000 && !done; ++poll) {
            session.cycles(POLL_CYCLES);
            int status = session.read_register(STATUS);
            done = !(status & STATUS_SCAN_BUSY) && (status & STATUS_SCAN_DONE);
        }
        if (!done) throw ModelError("scan point " + std::to_string(offset) + " never finished");
        scan.errors.push_back(session.read_register(SCAN_ERRORS));
    }
    int zero = range;
    if (scan.errors[zero] != 0) return scan;
    int low = zero, high = zero;
    while (low > 0 && scan.errors[low - 1] == 0) --low;
    while (high + 1 < static_cast<int>(scan.errors.size()) && scan.errors[high + 1] == 0) ++high;
    scan.width = high - low + 1;
    scan.centre = (low + high) / 2.0 - range;
    return scan;
}

std::string list(const std::vector<int>& values) {
    std::string out;
    for (int value : values) out += (out.empty() ? "" : " ") + std::to_string(value);
    return out;
}

}  // namespace

// CASE FILE

namespace {

void check_form(Form form, const std::string& word, const std::string& where) {
    if (form == TEXT) return;
    double value = parse_number(where, word);
    bool whole = value == std::floor(value) && std::fabs(value) < 1e9;
    bool ok = form == REAL || (form == AT_LEAST_ZERO && value >= 0) || (form == POSITIVE && value > 0) ||
              (form == WHOLE && whole && value >= 0) || (form == SIGNED_WHOLE && whole) ||
              (form == COUNT && whole && value >= 1) || (form == FLAG && (value == 0 || value == 1)) ||
              (form == ONE && value == 1);
    const std::map<Form, std::string> wanted = {
        {AT_LEAST_ZERO, "must not be negative"}, {POSITIVE, "must be positive"},
        {WHOLE, "must be a whole number from 0 to 1e9"}, {SIGNED_WHOLE, "must be a whole number within +-1e9"},
        {COUNT, "must be a whole number from 1 to 1e9"}, {FLAG, "must be 0 or 1"}, {ONE, "takes only 1"}};
    if (!ok) throw ModelError(where + ": '" + word + "' " + wanted.at(form));
}

bool has_any(const Case& c, const std::vector<std::string>& keys) {
    return std::any_of(keys.begin(), keys.end(), [&](const std::string& key) { return c.has(key); });
}

// what the lines cannot show alone: the kind's keys, its checks and its link settings
void check_case(const Case& c, const std::string& path) {
    auto refuse = [&](const std::string& text) { throw ModelError(path + ": " + text); };
    if (!c.has("parameters")) refuse("no parameters line");
    std::string kind = c.has("kind") ? c.values("kind")[0] : "train";
    if (!KINDS.count(kind)) refuse("unknown kind '" + kind + "' (train, scan or reset)");
    for (const auto& line : c.lines)
        if (KEYS.at(line.first).kinds.find(KINDS.at(kind)) == std::string::npos)
            refuse("'" + line.first + "' does not belong to a " + kind + " case");

    for (const auto& setting : c.all("register")) {
        if (!REGISTERS.count(setting[0])) refuse("'" + setting[0] + "' is not a writable timing register");
        if (parse_number(setting[0], setting[1]) > 0xFFFF) refuse("'" + setting[0] + "' takes 16 bits");
    }
    if (c.has("expect_code_mod32") && c.number("expect_code_mod32") >= 32) refuse("expect_code_mod32 takes a code below 32");
    if (c.number_or("limit_us", 0) > 1e6) refuse("limit_us takes at most 1e6 (1 s)");

    std::vector<double> ppms = {c.number_or("ppm", 0)};
    if (kind == "scan") {
        ppms.clear();
        for (const std::string& value : c.values("scan_ppm")) ppms.push_back(parse_number("scan_ppm", value));
        bool compared = ppms.size() > 1;
        if (!compared && has_any(c, {"scan_centre_tolerance", "scan_width_tolerance"}))
            refuse("scan tolerances need two or more scan_ppm values");
        if (!compared && !has_any(c, {"expect_scan_width", "expect_scan_centre"})) refuse("the case checks nothing");
    } else {
        bool tracking = has_any(c, TRACKING_CHECKS);
        if (c.has("check_words") != tracking) refuse("check_words and the tracking checks need each other");
        if (kind == "train" && !tracking && !has_any(c, STATUS_CHECKS)) refuse("the case checks nothing");
    }

    try {
        Parameters p = c.parameters();
        for (double ppm : ppms) check_link_options(p, link_options(c, ppm));
    } catch (const ModelError& error) {
        refuse(error.what());
    }
}

}  // namespace

Case Case::read(const std::string& path) {
    std::string text = read_text(path, "case");
    Case c;
    size_t slash = path.find_last_of('/');
    c.folder = slash == std::string::npos ? "." : path.substr(0, slash);
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    const std::string suffix = ".case";
    if (base.size() <= suffix.size() || base.compare(base.size() - suffix.size(), suffix.size(), suffix) != 0)
        throw ModelError(path + ": a case file's name must end in " + suffix);
    c.name = base.substr(0, base.size() - suffix.size());

    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        std::string key, value;
        if (!(fields >> key)) continue;
        auto found = KEYS.find(key);
        if (found == KEYS.end()) throw ModelError(where + ": unknown key '" + key + "'");
        const Key& spec = found->second;
        std::vector<std::string> values;
        while (fields >> value) values.push_back(value);
        size_t wanted = spec.forms.size();
        if (values.size() < wanted || (!spec.list && values.size() > wanted))
            throw ModelError(where + ": '" + key + "' takes " + (spec.list ? "at least " : "") + std::to_string(wanted) +
                             (wanted == 1 ? " value" : " values") + ", found " + std::to_string(values.size()));
        for (size_t i = 0; i < values.size(); ++i)
            check_form(spec.forms[std::min(i, wanted - 1)], values[i], where + ": " + key);
        if (key != "set" && key != "register" && c.has(key)) throw ModelError(where + ": '" + key + "' is repeated");
        c.lines.emplace_back(key, values);
    }
    check_case(c, path);
    return c;
}

bool Case::has(const std::string& key) const {
    return std::any_of(lines.begin(), lines.end(), [&](const auto& line) { return line.first == key; });
}

const std::vector<std::string>& Case::values(const std::string& key) const {
    for (const auto& line : lines)
        if (line.first == key) return line.second;
    throw ModelError(name + ": no '" + key + "'");
}

std::vector<std::vector<std::string>> Case::all(const std::string& key) const {
    std::vector<std::vector<std::string>> found;
    for (const auto& line : lines)
        if (line.first == key) found.push_back(line.second);
    return found;
}

double Case::number(const std::string& key, size_t index) const {
    const auto& v = values(key);
    if (index >= v.size()) throw ModelError(name + ": '" + key + "' needs " + std::to_string(index + 1) + " values");
    return parse_number(name + ": " + key, v[index]);
}

double Case::number_or(const std::string& key, double fallback) const { return has(key) ? number(key) : fallback; }

Parameters Case::parameters() const {
    std::string path = folder + "/" + values("parameters")[0];
    std::string text = read_text(path, "parameter file");

    // entries that the case sets replace the file's own lines
    std::set<std::string> replaced;
    std::string extra;
    for (const auto& entry : all("set")) {
        if (!replaced.insert(entry[0]).second) throw ModelError(name + ": '" + entry[0] + "' is set twice");
        extra += entry[0];
        for (size_t i = 1; i < entry.size(); ++i) extra += " " + entry[i];
        extra += "\n";
    }
    std::istringstream lines(text);
    std::string kept, line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line.substr(0, line.find('#')));
        std::string word;
        if (fields >> word && replaced.count(word)) continue;
        kept += line + "\n";
    }
    return parse_parameters(kept + extra, path);
}

// RUN

std::vector<std::string> run_case(const Case& c) {
    Parameters p = c.parameters();
    std::vector<std::string> misses;
    auto check = [&](bool ok, const std::string& what) {
        if (!ok) misses.push_back(what);
    };
    std::string kind = c.has("kind") ? c.values("kind")[0] : "train";
    double limit = c.number_or("limit_us", TRAINING_LIMIT * 1e6) * 1e-6;

    // MARGIN SCAN AT SEVERAL FREQUENCY OFFSETS
    if (kind == "scan") {
        std::vector<Scan> scans;
        std::vector<double> ppms;
        for (const std::string& value : c.values("scan_ppm")) ppms.push_back(parse_number("scan_ppm", value));
        int range = static_cast<int>(c.number_or("scan_range", 20));
        for (double ppm : ppms) {
            Session session(p, link_options(c, ppm), make_verilated_logic());
            start(session, c);
            if (!settle(session, limit) || !session.status().ready) {
                misses.push_back("no READY at " + text(ppm) + " ppm");
                return misses;
            }
            Scan scan = margin_scan(session, range);
            inform(c.name + ": " + text(ppm) + " ppm, width " + std::to_string(scan.width) + " codes, centre " +
                   text(scan.centre) + ", errors " + list(scan.errors));
            scans.push_back(scan);
        }
        const Scan& base = scans.front();
        if (c.has("expect_scan_width"))
            check(std::fabs(base.width - c.number("expect_scan_width")) <= c.number("expect_scan_width", 1),
                  "scan width " + std::to_string(base.width) + " codes at " + text(ppms.front()) + " ppm");
        if (c.has("expect_scan_centre"))
            check(std::fabs(base.centre - c.number("expect_scan_centre")) <= c.number("expect_scan_centre", 1),
                  "scan centre " + text(base.centre) + " at " + text(ppms.front()) + " ppm");
        for (size_t i = 1; i < scans.size(); ++i) {
            check(std::fabs(scans[i].centre - base.centre) <= c.number_or("scan_centre_tolerance", 1),
                  "scan centre " + text(scans[i].centre) + " at " + text(ppms[i]) + " ppm against " + text(base.centre));
            check(std::abs(scans[i].width - base.width) <= c.number_or("scan_width_tolerance", 2),
                  "scan width " + std::to_string(scans[i].width) + " at " + text(ppms[i]) + " ppm against " +
                      std::to_string(base.width));
        }
        return misses;
    }

    Session session(p, link_options(c, c.number_or("ppm", 0)), make_verilated_logic());
    Watch watch;
    watch.stop_data_on_second_pass = c.number_or("stop_data_on_second_pass", 0) != 0;
    start(session, c);
    watch.attach(session);
    settle(session, limit);

    // RESET IN OPERATION, CLOCK STARTED AFTER IT
    if (kind == "reset") {
        check(session.status().ready, "no READY before the reset");
        session.stop_clock(true);
        session.logic().reset(true);
        auto at_reset = [&](const std::string& when) {
            Status s = session.status();
            Controls k = session.controls();
            bool cleared = s.state == RESET && !s.ready && !s.cal_fail && s.error_code == 0 && !k.hold &&
                           !k.cal_en && k.code == 0 && k.dac == 0 && k.trim[0] == 0 && k.trim[1] == 0 &&
                           k.trim[2] == 0 && k.trim[3] == 0 && !session.logic().word_clk();
            check(cleared, "outputs not at their reset values " + when);
        };
        at_reset("with the clock stopped");
        session.cycles(static_cast<long>(c.number_or("reset_stopped_cycles", 100)));
        at_reset("after the clock stopped");
        session.stop_clock(false);
        session.cycles(static_cast<long>(c.number_or("reset_running_cycles", 20)));
        at_reset("with the clock running");
        watch.states.clear();
        session.logic().reset(false);
        settle(session, limit);
    }

    Status s = session.status();
    Controls k = session.controls();
    if (c.has("expect_ready")) check(s.ready == (c.number("expect_ready") != 0), "ready = " + text(s.ready));
    if (c.has("expect_error_code"))
        check(s.error_code == c.number("expect_error_code"), "error_code = " + text(s.error_code));
    if (c.has("expect_cal_fail")) check(s.cal_fail == (c.number("expect_cal_fail") != 0), "cal_fail = " + text(s.cal_fail));
    if (c.has("ready_never")) check(!watch.ready_seen, "READY was reached");
    if (c.has("expect_states")) {
        std::vector<int> expected;
        for (const std::string& value : c.values("expect_states"))
            expected.push_back(static_cast<int>(parse_number("expect_states", value)));
        check(watch.states == expected, "states " + list(watch.states));
    }
    if (c.has("expect_dac"))
        check(std::fabs(k.dac - c.number("expect_dac")) <= c.number("expect_dac", 1), "dac_code = " + text(k.dac));
    if (c.has("expect_trims")) {
        double tolerance = c.number("expect_trims", 4);
        for (int slicer = 0; slicer < 4; ++slicer)
            check(std::fabs(k.trim[slicer] - c.number("expect_trims", slicer)) <= tolerance,
                  "trims = " + text(k.trim[0]) + " " + text(k.trim[1]) + " " + text(k.trim[2]) + " " + text(k.trim[3]));
    }
    if (c.has("max_residual_mv")) {
        const FrontEnd& front = session.link().front_end();
        for (int slicer = 0; slicer < 4; ++slicer) {
            double residual = front.slicer_offset(slicer, k.trim[slicer]) +
                              front.chain_offset(k.dac, session.link().loop().vctrl());
            check(std::fabs(residual) * 1e3 <= c.number("max_residual_mv"),
                  "slicer " + std::to_string(slicer) + " residual " + text(residual * 1e3) + " mV");
        }
    }

    // TRACKING AFTER READY
    if (!s.ready && c.has("check_words")) misses.push_back("no READY, so tracking was never checked");
    if (s.ready && c.has("check_words")) {
        long words = static_cast<long>(c.number("check_words"));
        session.write_register(PRBS_ERRORS, 0);
        session.link().start_estimate();
        session.cycles(2 * words);
        int spread = session.code_spread(std::min<long>(words, 256));
        int prbs_errors = session.read_register(PRBS_ERRORS);
        if (c.has("max_code_spread"))
            check(spread <= c.number("max_code_spread"), "code spread " + text(spread) + " codes");
        if (c.has("max_bit_errors"))
            check(session.link().decision_errors() <= c.number("max_bit_errors"),
                  text(session.link().decision_errors()) + " bit errors in " + text(session.link().decisions()));
        if (c.has("max_prbs_errors"))
            check(prbs_errors <= c.number("max_prbs_errors"), "PRBS_ERRORS = " + text(prbs_errors));
        if (c.has("expect_code_mod32")) {
            int code = rounded_code(session.mean_code(MEAN_CODE_WORDS));
            check(std::abs(circular(code - static_cast<int>(c.number("expect_code_mod32")), 32)) <=
                      c.number("expect_code_mod32", 1),
                  "code " + std::to_string(code));
        }
        inform(c.name + ": code " + std::to_string(rounded_code(session.mean_code(MEAN_CODE_WORDS))) + ", spread " +
               std::to_string(spread) + ", " + std::to_string(session.link().decision_errors()) + " errors in " +
               std::to_string(session.link().decisions()) + " bits, PRBS_ERRORS " + std::to_string(prbs_errors));
    }
    inform(c.name + ": states " + list(watch.states) + ", error code " + std::to_string(s.error_code) + ", dac " +
           std::to_string(k.dac) + ", trims " + std::to_string(k.trim[0]) + " " + std::to_string(k.trim[1]) + " " +
           std::to_string(k.trim[2]) + " " + std::to_string(k.trim[3]) + ", " + text(session.time() * 1e6) + " us");
    return misses;
}

// LOGIC COMMAND

int command_logic(const Arguments& words) {
    if (words.empty()) throw ModelError("logic needs one or more case files");

    // Every file is read before any case runs, so that a bad file stops the run at once.
    std::vector<Case> cases;
    std::set<std::string> names;
    int unreadable = 0;
    for (const std::string& path : words) {
        try {
            cases.push_back(Case::read(path));
            if (!names.insert(cases.back().name).second)
                throw ModelError(path + ": a second case named '" + cases.back().name + "'");
        } catch (const ModelError& error) {
            inform(error.what());
            ++unreadable;
        }
    }
    if (unreadable) throw ModelError(std::to_string(unreadable) + " of " + std::to_string(words.size()) +
                                     " case files cannot be run, so no case was run");

    int failures = 0;
    for (const Case& c : cases) {
        std::vector<std::string> misses;
        try {
            misses = run_case(c);
        } catch (const ModelError& error) {
            misses.push_back(error.what());
        }
        for (const std::string& miss : misses) inform("miss: " + c.name + ": " + miss);
        if (!misses.empty()) ++failures;
        inform(c.name + (misses.empty() ? ": pass" : ": FAIL"));
    }
    print_figure("failures", failures);
    print_figure("cases", cases.size());
    return 0;
}

}  // namespace model
