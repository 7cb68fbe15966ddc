// Logic bench measurements from files
#include "measures.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

double number(const std::string& text)
{
    std::size_t used = 0;
    const double value = std::stod(text, &used);
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("not a number: " + text);
    return value;
}

// Read rows of a fixed number of fields, skipping blank lines and # comments
std::vector<std::vector<double>> rows(const std::string& path, std::size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read file");
    std::vector<std::vector<double>> result;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string text = line.substr(0, line.find('#'));
        std::istringstream stream(text);
        std::vector<double> row;
        std::string field;
        while (stream >> field)
            row.push_back(number(field));
        if (row.empty())
            continue;
        if (row.size() != fields)
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": expected " +
                                     std::to_string(fields) + " fields");
        result.push_back(row);
    }
    if (result.empty())
        throw std::runtime_error(path + ": no data");
    return result;
}

std::vector<double> column(const std::string& path)
{
    std::vector<double> result;
    for (const auto& row : rows(path, 1))
        result.push_back(row[0]);
    return result;
}

int run(const std::vector<std::string>& args)
{
    if (args.size() == 4 && args[0] == "settle") {
        std::vector<logic_bench::FrequencySample> history;
        for (const auto& row : rows(args[3], 2))
            history.push_back({row[0], row[1]});
        std::printf("settle_s = %.9g\n", logic_bench::settle_time(history, number(args[1]), number(args[2])));
        return 0;
    }
    if (args.size() == 6 && args[0] == "reacquired") {
        const double time = logic_bench::reacquired_time(column(args[4]), column(args[5]), number(args[1]),
                                                         number(args[2]), number(args[3]));
        std::printf("reacquired_s = %.9g\n", time);
        return 0;
    }
    if (args.size() == 3 && args[0] == "trim") {
        std::printf("trim = %d\n", logic_bench::trim_for_slope(static_cast<int>(number(args[1])),
                                                               static_cast<int>(number(args[2]))));
        return 0;
    }
    if (args.size() == 4 && args[0] == "monitor") {
        std::printf("expected = %d\n", logic_bench::monitor_expected(column(args[3]), number(args[1]),
                                                                     number(args[2])));
        return 0;
    }
    std::cerr << "usage: logic_measures settle TARGET_HZ FROM_S HISTORY | reacquired FROM_S UNTIL_S WINDOW_S "
                 "REFERENCES DIVIDERS | trim SLOPE MODULUS | monitor TRIP_V RELEASE_V SAMPLES\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const std::exception& error) {
        std::cerr << "logic_measures: " << error.what() << "\n";
        return 1;
    }
}
