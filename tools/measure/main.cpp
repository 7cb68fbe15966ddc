// measure command line
#include "measures.hpp"
#include "waveform.hpp"

#include <charconv>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage_text =
    "usage:\n"
    "  measure phase FILE --ref NAME --div NAME --vth VOLTS [--last N] [--start N] [--cycles OUT.csv]\n"
    "  measure compare CYCLES.csv --model FILE [--held CYCLES.csv --model-held FILE] [--model-sign 1|-1]\n"
    "  measure freq FILE --signal NAME [--minus NAME] --vth VOLTS [--from SECONDS] [--to SECONDS]\n"
    "  measure bands FILE\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string file;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError("missing " + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!measure::parse_number(text(name), value))
            throw UsageError(name + " takes a number, not '" + text(name) + "'");
        return value;
    }

    std::size_t count(const std::string& name) const
    {
        const std::string& value = text(name);
        unsigned long parsed = 0;
        auto [stop, status] = std::from_chars(value.data(), value.data() + value.size(), parsed);
        if (status != std::errc() || stop != value.data() + value.size() || parsed == 0)
            throw UsageError(name + " takes a positive integer, not '" + value + "'");
        return parsed;
    }
};

Arguments parse(const std::vector<std::string>& words, const std::set<std::string>& known)
{
    Arguments arguments;
    bool have_file = false;
    for (std::size_t index = 0; index < words.size(); ++index) {
        const std::string& word = words[index];
        if (word.rfind("--", 0) == 0) {
            if (!known.count(word))
                throw UsageError("unknown option " + word);
            if (index + 1 >= words.size())
                throw UsageError(word + " needs a value");
            if (!arguments.options.emplace(word, words[++index]).second)
                throw UsageError(word + " is given twice");
        } else if (!have_file) {
            arguments.file = word;
            have_file = true;
        } else {
            throw UsageError("unexpected argument '" + word + "'");
        }
    }
    if (!have_file)
        throw UsageError("missing FILE");
    return arguments;
}

void print(const char* name, double value)
{
    std::printf("%s = %.9g\n", name, value);
}

void print(const char* name, long value)
{
    std::printf("%s = %ld\n", name, value);
}

void write_cycles(const std::string& path, const std::vector<measure::PhaseCycle>& cycles)
{
    std::ofstream file(path);
    if (!file)
        throw measure::Error(path + ": cannot write file");

    char row[96];
    file << "cycle,t_ref_ns,error_ps\n";
    for (const auto& cycle : cycles) {
        std::snprintf(row, sizeof row, "%zu,%.9g,%.9g\n", cycle.cycle, cycle.reference_time * 1e9,
                      cycle.error * 1e12);
        file << row;
    }
    if (!file.flush())
        throw measure::Error(path + ": cannot write file");
}

int run_phase(const std::vector<std::string>& words)
{
    const Arguments arguments = parse(words, {"--ref", "--div", "--vth", "--last", "--start", "--cycles"});
    const std::string& reference = arguments.text("--ref");
    const std::string& divider = arguments.text("--div");
    const double threshold = arguments.number("--vth");
    const std::size_t window = arguments.has("--last") ? arguments.count("--last") : 10;
    const std::size_t start = arguments.has("--start") ? arguments.count("--start") : 3;

    const measure::Waveform waveform = measure::read_waveform(arguments.file);
    const measure::PhaseRecord record = measure::phase_cycles(waveform, reference, divider, threshold);

    // Write the cycles first so that an unlocked run can still be plotted
    if (arguments.has("--cycles"))
        write_cycles(arguments.text("--cycles"), record.cycles);

    const measure::PhaseResult result = measure::summarize_phase(record, window, start);
    print("lock_ps", result.lock * 1e12);
    print("last_ps", result.last * 1e12);
    print("last_ppm", result.last_ppm);
    print("start_error_ps", result.start_error * 1e12);
    print("start_error_ppm", result.start_ppm);
    print("edges", static_cast<long>(result.edges));
    print("slipped_cycles", static_cast<long>(result.slips));
    return 0;
}

int run_compare(const std::vector<std::string>& words)
{
    const Arguments arguments = parse(words, {"--model", "--model-sign", "--held", "--model-held"});
    double sign = 1.0;
    if (arguments.has("--model-sign")) {
        const std::string& text = arguments.text("--model-sign");
        if (text != "1" && text != "-1")
            throw UsageError("--model-sign takes 1 or -1, not '" + text + "'");
        sign = text == "1" ? 1.0 : -1.0;
    }
    if (arguments.has("--held") != arguments.has("--model-held"))
        throw UsageError("--held and --model-held go together");

    // Turn the model's errors round where it takes them the other way
    const auto model_edges = [&](const std::string& path) {
        measure::EdgeSeries series = measure::read_edge_errors(path);
        for (double& error : series.errors)
            error *= sign;
        return series;
    };
    const std::string& model_path = arguments.text("--model");
    const measure::EdgeSeries stepped = measure::read_edge_errors(arguments.file);
    const measure::EdgeSeries model_stepped = model_edges(model_path);
    measure::Comparison result;
    if (arguments.has("--held")) {
        const measure::EdgeSeries held = measure::read_edge_errors(arguments.text("--held"));
        result = measure::compare_responses(held, stepped, model_edges(arguments.text("--model-held")),
                                            model_stepped);
    } else {
        result = measure::compare_edges(stepped.errors, model_stepped.errors);
    }
    print("diff_pct", result.share);
    print("diff_ps", result.difference * 1e12);
    print("excursion_ps", result.excursion * 1e12);
    print("worst_edge", static_cast<long>(result.worst_edge));
    print("edges", static_cast<long>(result.edges));
    return 0;
}

int run_freq(const std::vector<std::string>& words)
{
    const Arguments arguments = parse(words, {"--signal", "--minus", "--vth", "--from", "--to"});
    const std::string& signal = arguments.text("--signal");
    const std::string minus = arguments.has("--minus") ? arguments.text("--minus") : std::string();
    const double threshold = arguments.number("--vth");

    std::optional<double> from;
    std::optional<double> to;
    if (arguments.has("--from"))
        from = arguments.number("--from");
    if (arguments.has("--to"))
        to = arguments.number("--to");

    const measure::Waveform waveform = measure::read_waveform(arguments.file);
    const measure::FrequencyResult result =
        measure::measure_frequency(waveform, signal, minus, threshold, from, to);
    print("freq_ghz", result.frequency * 1e-9);
    print("cycles", static_cast<long>(result.cycles));
    return 0;
}

int run_bands(const std::vector<std::string>& words)
{
    const Arguments arguments = parse(words, {});
    const auto points = measure::read_band_table(arguments.file);
    const measure::BandsResult result = measure::measure_bands(points);

    for (const auto& warning : result.warnings)
        std::cerr << "measure bands: " << arguments.file << ": warning: " << warning << "\n";

    print("f_low_ghz", result.low);
    print("f_high_ghz", result.high);
    print("overlap_pct", result.overlap);
    print("worst_pair", result.worst_pair);
    print("step_mhz", result.step * 1e3);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty() || words[0] == "-h" || words[0] == "--help") {
        std::fputs(usage_text, words.empty() ? stderr : stdout);
        return words.empty() ? 2 : 0;
    }

    const std::string command = words[0];
    const std::vector<std::string> rest(words.begin() + 1, words.end());
    try {
        if (command == "phase")
            return run_phase(rest);
        if (command == "compare")
            return run_compare(rest);
        if (command == "freq")
            return run_freq(rest);
        if (command == "bands")
            return run_bands(rest);
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "measure " << command << ": " << error.what() << "\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "measure " << command << ": " << error.what() << "\n";
        return 1;
    }
}
