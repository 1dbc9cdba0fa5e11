#pragma once

#include <cstddef>
#include <vector>

namespace workingload::liberty {

// index_1 is the input slew, index_2 the output load; values are row-major,
// values[i * index_2.size() + j] belongs to index_1[i] and index_2[j]
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<double> values;

    double at(std::size_t i, std::size_t j) const;
    double& at(std::size_t i, std::size_t j);

    // throws unless both axes are non-empty and strictly increasing and finite values fill the grid
    void check() const;

    // bilinear between the surrounding points, linear from the end interval outside the grid
    double lookup(double x1, double x2) const;
};

}
