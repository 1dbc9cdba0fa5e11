#include "spice/runner.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "error.hpp"

extern char** environ;

namespace workingload::spice {

namespace {

struct Process {
    pid_t id = -1;
    int start_error = 0;   // errno of a failed chdir or exec in the child
};

struct Ending {
    int status = 0;
    double cpu_seconds = 0;
};

std::filesystem::path find_program(const std::string& name) {
    const char* search = std::getenv("PATH");
    std::string directories = search ? search : "/usr/local/bin:/usr/bin:/bin";
    std::istringstream stream(directories);
    std::string directory;
    while (std::getline(stream, directory, ':')) {
        std::filesystem::path candidate = std::filesystem::path(directory.empty() ? "." : directory) / name;
        struct stat status {};
        if (::stat(candidate.c_str(), &status) == 0 && S_ISREG(status.st_mode) &&
            ::access(candidate.c_str(), X_OK) == 0)
            return std::filesystem::absolute(candidate);
    }
    return {};
}

std::vector<std::string> environment_with_home(const std::filesystem::path& home) {
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry)
        if (std::strncmp(*entry, "HOME=", 5) != 0)
            environment.emplace_back(*entry);
    environment.push_back("HOME=" + home.string());
    return environment;
}

std::vector<char*> pointers(std::vector<std::string>& strings) {
    std::vector<char*> result;
    for (std::string& text : strings)
        result.push_back(text.data());
    result.push_back(nullptr);
    return result;
}

// Starts the program with stdin from /dev/null and stdout and stderr to output. The child
// makes only async-signal-safe calls before exec, because other threads of the pool may
// hold allocator locks at the moment of the fork.
Process start(const std::filesystem::path& program, std::vector<std::string> arguments,
              std::vector<std::string> environment, const std::filesystem::path& folder, int output) {
    std::vector<char*> argument_pointers = pointers(arguments);
    std::vector<char*> environment_pointers = pointers(environment);

    int input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (input < 0)
        throw Error(std::string("cannot open /dev/null: ") + std::strerror(errno));
    int report[2];
    if (::pipe2(report, O_CLOEXEC) != 0) {
        int error = errno;
        ::close(input);
        throw Error(std::string("cannot create a pipe: ") + std::strerror(error));
    }

    Process process;
    process.id = ::fork();
    if (process.id == 0) {
        if ((folder.empty() || ::chdir(folder.c_str()) == 0) && ::dup2(input, 0) >= 0 &&
            ::dup2(output, 1) >= 0 && ::dup2(output, 2) >= 0)
            ::execve(program.c_str(), argument_pointers.data(), environment_pointers.data());
        int error = errno;
        ssize_t written = ::write(report[1], &error, sizeof error);
        (void)written;
        ::_exit(127);
    }
    int fork_error = errno;
    ::close(input);
    ::close(report[1]);
    if (process.id < 0) {
        ::close(report[0]);
        throw Error(std::string("cannot fork: ") + std::strerror(fork_error));
    }

    // the pipe closes on a successful exec and carries errno otherwise
    ssize_t count;
    do
        count = ::read(report[0], &process.start_error, sizeof process.start_error);
    while (count < 0 && errno == EINTR);
    if (count != sizeof process.start_error)
        process.start_error = 0;
    ::close(report[0]);
    return process;
}

Ending finish(const Process& process) {
    Ending ending;
    struct rusage usage {};
    pid_t waited;
    do
        waited = ::wait4(process.id, &ending.status, 0, &usage);
    while (waited < 0 && errno == EINTR);
    if (waited < 0)
        throw Error(std::string("cannot wait for ngspice: ") + std::strerror(errno));
    auto seconds = [](const timeval& time) { return time.tv_sec + time.tv_usec * 1e-6; };
    ending.cpu_seconds = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    return ending;
}

void write_file(const std::filesystem::path& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
    file.close();
    if (!file)
        throw Error("cannot write " + path.string());
}

// The stage script of make check sets WORKINGLOAD_LEDGER and adds up the transients that
// every ngspice run appends to it, tests included.
void record_transients(int transients) {
    const char* ledger = std::getenv("WORKINGLOAD_LEDGER");
    if (!ledger || !*ledger || transients <= 0)
        return;
    int file = ::open(ledger, O_WRONLY | O_CREAT | O_APPEND | O_CLOEXEC, 0644);
    if (file < 0)
        throw Error(std::string("cannot append to ") + ledger + ": " + std::strerror(errno));
    std::string line = std::to_string(transients) + "\n";
    ssize_t written = ::write(file, line.data(), line.size());
    ::close(file);
    if (written != static_cast<ssize_t>(line.size()))
        throw Error(std::string("cannot append to ") + ledger);
}

}

Outcome run_ngspice(const Deck& deck, const std::filesystem::path& folder, const std::filesystem::path& osdi) {
    std::filesystem::path directory = std::filesystem::absolute(folder);
    std::filesystem::create_directories(directory);

    // deck and settings
    write_file(directory / "deck.sp", deck.text);
    std::string settings = "set num_threads=1\nset ng_nomodcheck\n";
    if (!osdi.empty())
        settings += "osdi " + std::filesystem::absolute(osdi).string() + "\n";
    write_file(directory / ".spiceinit", settings);

    // A log left by the previous deck must not be read as this deck's.
    std::filesystem::path log_path = directory / "deck.log";
    std::error_code ignored;
    std::filesystem::remove(log_path, ignored);

    Outcome outcome;
    outcome.log_path = log_path.string();
    std::filesystem::path program = find_program("ngspice");
    if (program.empty()) {
        outcome.result.errors.push_back("deck " + deck.name + ": ngspice not found on PATH");
        return outcome;
    }

    // run
    std::filesystem::path output_path = directory / "deck.out";
    int output = ::open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (output < 0)
        throw Error("cannot write " + output_path.string() + ": " + std::strerror(errno));
    Process process;
    try {
        process = start(program, {"ngspice", "-b", "deck.sp", "-o", "deck.log"},
                        environment_with_home(directory), directory, output);
    } catch (...) {
        ::close(output);
        throw;
    }
    ::close(output);
    Ending ending = finish(process);
    outcome.cpu_seconds = ending.cpu_seconds;
    record_transients(deck.transients);
    if (process.start_error != 0) {
        outcome.result.errors.push_back("deck " + deck.name + ": cannot run " + program.string() + ": " +
                                        std::strerror(process.start_error));
        return outcome;
    }

    // log
    std::ifstream log(log_path, std::ios::binary);
    if (log) {
        std::ostringstream text;
        text << log.rdbuf();
        outcome.result = parse_measures(text.str());
    } else {
        outcome.result.errors.push_back("deck " + deck.name + ": ngspice wrote no " + log_path.string());
    }
    if (WIFSIGNALED(ending.status))
        outcome.result.errors.push_back("deck " + deck.name + ": ngspice ended on signal " +
                                        std::to_string(WTERMSIG(ending.status)) + " (" +
                                        strsignal(WTERMSIG(ending.status)) + ")");
    else if (!WIFEXITED(ending.status) || WEXITSTATUS(ending.status) != 0)
        outcome.result.errors.push_back("deck " + deck.name + ": ngspice exited with status " +
                                        std::to_string(WEXITSTATUS(ending.status)) + ", see " +
                                        output_path.string());
    return outcome;
}

std::string ngspice_version() {
    std::filesystem::path program = find_program("ngspice");
    if (program.empty())
        throw Error("ngspice not found on PATH");

    int output[2];
    if (::pipe2(output, O_CLOEXEC) != 0)
        throw Error(std::string("cannot create a pipe: ") + std::strerror(errno));
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry)
        environment.emplace_back(*entry);
    Process process;
    try {
        process = start(program, {"ngspice", "-v"}, environment, {}, output[1]);
    } catch (...) {
        ::close(output[0]);
        ::close(output[1]);
        throw;
    }
    ::close(output[1]);

    // read to the end before waiting, so that a full pipe cannot stall the child
    std::string text;
    char buffer[4096];
    while (true) {
        ssize_t count = ::read(output[0], buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            break;
        text.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(output[0]);
    Ending ending = finish(process);

    if (process.start_error != 0)
        throw Error("cannot run " + program.string() + ": " + std::strerror(process.start_error));
    if (!WIFEXITED(ending.status) || WEXITSTATUS(ending.status) != 0)
        throw Error("ngspice -v failed");
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t found = line.find("ngspice-");
        if (found == std::string::npos)
            continue;
        std::size_t last = line.find_last_not_of(" \t\r");
        return line.substr(found, last + 1 - found);
    }
    throw Error("ngspice -v printed no version line");
}

}
